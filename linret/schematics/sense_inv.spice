* ${cell}: sense inverter
.subckt ${cell} RBL DOUT VDD VSS
XN DOUT RBL VSS VSS sg13_hv_nmos w=${w_n}u l=${l_n}u ng=1 m=${nf_n}
XP DOUT RBL VDD VDD sg13_hv_pmos w=${w_p}u l=${l_p}u ng=1 m=${nf_p}
.ends ${cell}
