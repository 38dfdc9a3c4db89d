${inner}

* ${cell}: ${kind} guard ring around ${inner_cell} (linret schematic template, filled from the ring's
* parameter record). The ring ${tie}: net ${net}.
.subckt ${cell} ${ports}
XI ${inner_ports} ${inner_cell}
.ends ${cell}
