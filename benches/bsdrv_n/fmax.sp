* og_bsdrv_n highest clock rate with 90 % swing at 1 pF

* SUPPLIES
vvdd VDD 0 {vdd}
vvss VSS 0 0

* CLOCK AND A THROUGH KIT INVERTERS
* As in the swing bench, scaled to the period: precharge phases start at
* 0.1, 1.1 and 2.1 periods, and A changes in the middle of each (A = 0, 1, 0).
.param per=5n
vclk clk0 0 pulse({vdd} 0 {0.1*per} 50p 50p {per/2-50p} {per})
va a0 0 pulse({vdd} 0 {0.35*per} 50p 50p {per-50p} {2*per})
xclk1 clk1 clk0 VDD VSS sg13g2_inv_1
xclk2 CLK clk1 VDD VSS sg13g2_inv_4
xa1 a1 a0 VDD VSS sg13g2_inv_1
xa2 A a1 VDD VSS sg13g2_inv_4

* DRIVER
* The row names its own load, so the deck sets it.
xdut CLK A Y VDD VSS og_bsdrv_n
cy Y VSS 1p

* STORED STATE
.ic v(Y)=0 v(xdut.nb)=0 v(xdut.n2)=0 v(xdut.yb)={vdd} v(xdut.na)={vdd} v(xdut.pa)=0
+ v(xdut.pab)={vdd} v(xdut.g)=0 v(xdut.ck)={vdd} v(xdut.ckb)=0 v(xdut.d1)=0 v(xdut.d2)={vdd}
+ v(xdut.nd)=0 v(xdut.n4)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

.control
set num_threads=1
tran 5p 0.1n
meas tran vsup find v(VDD) at=0.05n
echo "supply $&vsup"

* RATES IN MHZ, LEVELS AT THE PHASE ENDS OF CYCLES 2 AND 3
foreach mhz 200 300 400 500 600 700 800 900 1000 1200
  let period = 1e-6 / $mhz
  alterparam per = $&period
  reset
  let stop_time = 3.12 * period
  tran 5p $&stop_time 0 10p
  let p2 = 1.6e-6 / $mhz
  let e2 = 2.1e-6 / $mhz
  let p3 = 2.6e-6 / $mhz
  let e3 = 3.1e-6 / $mhz
  meas tran y_p2 find v(Y) at=$&p2
  meas tran y_e2 find v(Y) at=$&e2
  meas tran y_p3 find v(Y) at=$&p3
  meas tran y_e3 find v(Y) at=$&e3
  echo "phase p2.$mhz high $&y_p2"
  echo "phase e2.$mhz low $&y_e2"
  echo "phase p3.$mhz high $&y_p3"
  echo "phase e3.$mhz high $&y_e3"
end
.endc
.end
