* stand-in for the stress run, node voltages and HBT currents from sources

* CELL
* Voltage sources set the nets of the devices that stress.spice lists, with
* their peaks at 0, 2 and 3 ns. The HBTs are stand-ins named as in the kit, so
* ngspice writes their collector currents under the same vector names. Each
* collector current ramps to a flat top, because at a sharp corner the current
* that ngspice reports overshoots the source by about 1e-4.
.subckt og_stress CLK Y VDD VSS
vn1 n1 VSS pwl(0 0 1n 0 2n 1.5 3n 0)
vna na VSS pwl(0 1.32 1n 1.32 2n 3.1 3n 1.32)
vnb nb VSS pwl(0 1 1n 1 2n 2.8 3n 1)
vn2 n2 VSS pwl(0 0 1n 0.85 2n 0 3n -0.5)
xqu cu bu VSS VSS npn13G2
iu VSS cu pwl(0 0 0.5n 0 1.5n 20m 2.5n 20m 3n 0)
vbu bu VSS 0.9
xqd cd bd VSS VSS npn13G2
id cd VSS pwl(0 0 0.5n 0 1.5n 15m 2.5n 15m 3n 0)
vbd bd VSS 0.9
.ends

.subckt npn13G2 c b e s
qnpn13g2 c b e s qstand
.ends
.model qstand npn is=1e-16 bf=100

* DRIVER
vvdd VDD 0 1.32
vck CK 0 pwl(0 0 1n 1.32 2n 1.32 3n 0)
vout OUT 0 pwl(0 1.32 1n 1.32 2n 0.1 3n 0.1)
xdut CK OUT VDD 0 og_stress

.control
set num_threads=1
save all @q.xdut.xqu.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic]
tran 10p 3n 0 10p
set filetype=binary
write stress.raw v(CK) v(OUT) v(VDD) v(xdut.n1) v(xdut.na) v(xdut.nb) v(xdut.n2)
+ @q.xdut.xqu.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic]
.endc
.end
