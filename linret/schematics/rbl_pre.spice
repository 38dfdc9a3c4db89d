* ${cell}: read-bitline precharge
.subckt ${cell} PRE_N RBL VDD VSS
XP RBL PRE_N VDD VDD sg13_hv_pmos w=${w_p}u l=${l_p}u ng=1 m=${nf_p}
.ends ${cell}
