* og_stress, the devices on the nets of the stand-in run
.subckt og_stress CLK Y VDD VSS
XMN1 n1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH1 nb n1 na
+ na sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMH2 na CLK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XCB na n1 cap_cmim w=16e-6 l=16e-6 m=1
XQU VDD nb Y VSS npn13G2
+ Nx=10
XQD Y n2 VSS VSS npn13G2 Nx=5
.ends
