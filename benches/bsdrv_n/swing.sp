* og_bsdrv_n swing and boost, 200 MHz, three cycles from a stored state

* SUPPLIES
vvdd VDD 0 {vdd}
vvss VSS 0 0

* CLOCK AND A THROUGH KIT INVERTERS
* The run starts late in an evaluate phase with A = 1. Precharge phases start
* at 0.5, 5.5 and 10.5 ns, and A changes in the middle of each (A = 0, 1, 0).
vclk clk0 0 pulse({vdd} 0 0.5n 50p 50p 2.45n 5n)
va a0 0 pwl(0 {vdd} 1.75n {vdd} 1.8n 0 6.75n 0 6.8n {vdd} 11.75n {vdd} 11.8n 0)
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
tran 5p 15.5n 0 10p

* LEVELS AT THE PHASE ENDS OF CYCLES 2 AND 3
meas tran vsup find v(VDD) at=1n
meas tran y_p2 find v(Y) at=8n
meas tran y_e2 find v(Y) at=10.5n
meas tran y_p3 find v(Y) at=13n
meas tran y_e3 find v(Y) at=15.5n
meas tran nb_p2 max v(xdut.nb) from=5.5n to=8n
meas tran nb_p3 max v(xdut.nb) from=10.5n to=13n
echo "supply $&vsup"
echo "phase p2 high $&y_p2"
echo "phase e2 low $&y_e2"
echo "phase p3 high $&y_p3"
echo "phase e3 high $&y_e3"
echo "peak p2 $&nb_p2"
echo "peak p3 $&nb_p3"
.endc
.end
