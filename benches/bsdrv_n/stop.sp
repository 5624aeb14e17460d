* og_bsdrv_n with the clock stopped for 10 us in each phase and each value of A

* SUPPLIES
vvdd VDD 0 {vdd}
vvss VSS 0 0

* CLOCK AND A THROUGH KIT INVERTERS
* 200 MHz cycles, with stops in the precharge phase (A = 0, then A = 1) and in
* the evaluate phase (A = 0, then A = 1), each followed by a restart.
vclk clk0 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 3n 0 3.05n {vdd} 5.5n {vdd} 5.55n 0
+ 10005.5n 0 10005.55n {vdd} 10008n {vdd} 10008.05n 0 10010.5n 0 10010.55n {vdd}
+ 10013n {vdd} 10013.05n 0 20013n 0 20013.05n {vdd} 20015.5n {vdd} 20015.55n 0
+ 20018n 0 20018.05n {vdd} 30018n {vdd} 30018.05n 0 30020.5n 0 30020.55n {vdd}
+ 40020.5n {vdd} 40020.55n 0 40023n 0 40023.05n {vdd} 40025.5n {vdd} 40025.55n 0
+ 40028n 0 40028.05n {vdd})
va a0 0 pwl(0 {vdd} 1.75n {vdd} 1.8n 0 10009.25n 0 10009.3n {vdd}
+ 20016.75n {vdd} 20016.8n 0 30019.25n 0 30019.3n {vdd} 40021.75n {vdd} 40021.8n 0
+ 40026.75n 0 40026.8n {vdd})
xclk1 clk1 clk0 VDD VSS sg13g2_inv_1
xclk2 CLK clk1 VDD VSS sg13g2_inv_4
xa1 a1 a0 VDD VSS sg13g2_inv_1
xa2 A a1 VDD VSS sg13g2_inv_4

* DRIVER
xdut CLK A Y VDD VSS og_bsdrv_n
cy Y VSS {cload}

* STORED STATE
* Late in an evaluate phase with A = 1 every node is driven to a rail, so the
* state of a settled run is stored as fractions of VDD.
.ic v(Y)=0 v(xdut.nb)=0 v(xdut.n2)=0 v(xdut.yb)={vdd} v(xdut.na)={vdd} v(xdut.pa)=0
+ v(xdut.pab)={vdd} v(xdut.g)=0 v(xdut.ck)={vdd} v(xdut.ckb)=0 v(xdut.d1)=0 v(xdut.d2)={vdd}
+ v(xdut.nd)=0 v(xdut.n4)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

.control
set num_threads=1
save all @q.xdut.xqu.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic]
tran 10p 40030.5n 0 1n

* LEVELS AT THE PHASE ENDS FROM CYCLE 2 ON
meas tran vsup find v(VDD) at=1n
meas tran y_p2 find v(Y) at=10005.5n
meas tran y_e2 find v(Y) at=10008n
meas tran y_p3 find v(Y) at=10010.5n
meas tran y_e3 find v(Y) at=10013n
meas tran y_p4 find v(Y) at=20013n
meas tran y_e4 find v(Y) at=20015.5n
meas tran y_p5 find v(Y) at=20018n
meas tran y_e5 find v(Y) at=30018n
meas tran y_p6 find v(Y) at=30020.5n
meas tran y_e6 find v(Y) at=40020.5n
meas tran y_p7 find v(Y) at=40023n
meas tran y_e7 find v(Y) at=40025.5n
meas tran y_p8 find v(Y) at=40028n
meas tran y_e8 find v(Y) at=40030.5n
echo "supply $&vsup"
echo "phase p2 high $&y_p2"
echo "phase e2 high $&y_e2"
echo "phase p3 high $&y_p3"
echo "phase e3 low $&y_e3"
echo "phase p4 high $&y_p4"
echo "phase e4 low $&y_e4"
echo "phase p5 high $&y_p5"
echo "phase e5 high $&y_e5"
echo "phase p6 high $&y_p6"
echo "phase e6 low $&y_e6"
echo "phase p7 high $&y_p7"
echo "phase e7 high $&y_e7"
echo "phase p8 high $&y_p8"
echo "phase e8 low $&y_e8"

* WAVEFORMS FOR THE TERMINAL VOLTAGES
set filetype=binary
write stress.raw v(CLK) v(A) v(Y) v(VDD) v(VSS) v(xdut.ck) v(xdut.ckb) v(xdut.d1) v(xdut.d2)
+ v(xdut.pa) v(xdut.pab) v(xdut.na) v(xdut.g) v(xdut.nb) v(xdut.nd) v(xdut.n4) v(xdut.yb)
+ v(xdut.n6) v(xdut.n2) v(xdut.n7) @q.xdut.xqu.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic]
.endc
.end
