* ${cell}: pin probe
.subckt ${cell} G S VSS
XM1 D G S VSS sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1
.ends ${cell}
