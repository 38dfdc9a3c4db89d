* ${cell}: gain-cell bitcell
.subckt ${cell} WBL WWL RBL RWL VSS
XMW WBL WWL SN VSS sg13_hv_nmos w=${w_write}u l=${l_write}u ng=1 m=1
XMS X SN VSS VSS sg13_hv_nmos w=${w_storage}u l=${l_storage}u ng=1 m=1
XMR RBL RWL X VSS sg13_hv_nmos w=${w_read}u l=${l_read}u ng=1 m=1
${storage_cap}
.ends ${cell}
