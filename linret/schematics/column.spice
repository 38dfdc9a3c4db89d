* ${cell}: one column of ${rows} gain cells with its periphery
${children}

.subckt ${cell} ${ports}
XW DIN WE WBL VDD VSS ${wdrv}
${cells}
XP PRE_N RBL VDD VSS ${rbl_pre}
XS RBL DOUT VDD VSS ${sense_inv}
.ends ${cell}
