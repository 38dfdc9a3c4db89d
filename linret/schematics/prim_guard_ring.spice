* ${cell}: ${kind} guard ring around ${inner_cell}
${inner}

* The ring ${tie}: net ${net}.
.subckt ${cell} ${ports}
XI ${inner_ports} ${inner_cell}
.ends ${cell}
