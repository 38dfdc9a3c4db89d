* ${cell}: the smallest cell that proves the Metal1 pin pair by LVS (linret schematic template)
* Ports G, S and VSS carry a pin shape and a label; the drain D is an inner net
* named by a text label alone, which must not become a port.
.subckt ${cell} G S VSS
XM1 D G S VSS sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1
.ends ${cell}
