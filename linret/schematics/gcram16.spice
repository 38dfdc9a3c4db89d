* ${cell}: 16 x 16 gain cells with their column periphery
${children}

.subckt ${cell} ${ports}
${cells}
${columns}
.ends ${cell}
