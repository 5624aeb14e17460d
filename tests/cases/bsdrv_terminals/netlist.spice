.subckt og_bsdrv_n CLK A Y VDD VSS
XMP1 y1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMH1 nb CLK Y
+ VSS sg13_hv_nmos w=8u l=0.6u ng=1 m=1
XCBOOT na pa cap_cmim w=16e-6 l=16e-6 m=1
XQU VDD nb Y VSS npn13G2 Nx=10
XQD Y n2 VSS VSS npn13G2 Nx=10
.ends
