${inner}

* ${cell}: ${kind} guard ring around ${inner_cell}
* The ring ${tie}: net ${net}.
.subckt ${cell} ${ports}
XI ${inner_ports} ${inner_cell}
.ends ${cell}
