* ${cell}: device array
.subckt ${cell} ${ports}
${devices}
.ends ${cell}
