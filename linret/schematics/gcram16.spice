* ${cell}: 16 x 16 gain cells with a write driver, a precharge and a sense inverter a column
${children}

.subckt ${cell} ${ports}
${cells}
${columns}
.ends ${cell}
