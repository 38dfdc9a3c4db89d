* ${cell}: current mirror
.subckt ${cell} REF OUT S B
${devices}
.ends ${cell}
