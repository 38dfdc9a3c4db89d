* ${cell}: common-centroid pair
.subckt ${cell} DA DB GA GB S B
${devices}
.ends ${cell}
