* ${cell}: ${rows} x ${cols} array of ${bit}
${children}

.subckt ${cell} ${ports}
${cells}
.ends ${cell}
