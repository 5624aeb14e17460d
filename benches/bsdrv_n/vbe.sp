* og_bsdrv_n pull-up current at 1 pF and the VBE of npn13G2 at that current

* SUPPLIES
vvdd VDD 0 {vdd}
vvss VSS 0 0

* ONE PRECHARGE AT 1 PF
* The run starts late in an evaluate phase with A = 1, so Y is low, and the clock
* falls at 0.5 ns with the swing bench's edge.
vclk CLK 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
va A 0 {vdd}
xdut CLK A Y VDD VSS og_bsdrv_n
cy Y VSS 1p

.ic v(Y)=0 v(xdut.nb)=0 v(xdut.n2)=0 v(xdut.yb)={vdd} v(xdut.na)={vdd} v(xdut.pa)=0
+ v(xdut.pab)={vdd} v(xdut.g)=0 v(xdut.ck)={vdd} v(xdut.ckb)=0 v(xdut.d1)=0 v(xdut.d2)={vdd}
+ v(xdut.nd)=0 v(xdut.n4)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

* LONE HBT
* Same size as XQU, collector on VDD and emitter at VDD/2, as XQU halfway up the rise.
vqc qc 0 {vdd}
vqe qe 0 {vdd/2}
vqb qb qe 0.7
xq qc qb qe 0 npn13G2 Nx=10

.control
set num_threads=1
save all @q.xdut.xqu.qnpn13g2[ic]
tran 5p 3n 0 10p
meas tran ic_peak max @q.xdut.xqu.qnpn13g2[ic] from=0.5n to=3n
let ic_low = ic_peak / 100
set peak_current = $&ic_peak
set low_current = $&ic_low

* The DC sweep makes a new plot, so the targets travel as variables.
dc vqb 0.3 1.2 0.5m
let vbe = v(qb) - v(qe)
meas dc vbe_peak find vbe when i(vqc)=-$peak_current
meas dc vbe_low find vbe when i(vqc)=-$low_current
echo "ic_peak_a = $peak_current"
echo "vbe_peak_v = $&vbe_peak"
echo "vbe_low_v = $&vbe_low"
.endc
.end
