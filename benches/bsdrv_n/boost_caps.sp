* og_bsdrv_n capacitances of na, nb and g, by AC admittance

* The caller puts the models, the cell netlist and the parameters vdd and start
* (the level of nb and Y before the precharge) ahead of this deck.

* HELD NETS
* Every net next to na, nb or g has a source of its own, so the AC current in
* each source is the capacitance from the driven net to that net. The inner
* nets of the driver are reached by their flattened names.
xdut CLK A Y VDD VSS og_bsdrv_n
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 0
va A 0 {vdd}
vy Y 0 {start}
vck xdut.ck 0 0
vpa xdut.pa 0 {vdd}
vpab xdut.pab 0 0
vna xdut.na 0 dc {vdd} ac 0
vnb xdut.nb 0 dc {start} ac 0
vg xdut.g 0 dc {vdd} ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6
foreach driven vna vnb vg
  alter vna ac = 0
  alter vnb ac = 0
  alter vg ac = 0
  alter $driven ac = 1
  ac lin 1 1e6 1e6
  foreach held vvdd vvss vck vpa vpab vy vna vnb vg
    let farad = imag(i($held)) / omega
    echo "cap $driven $held $&farad"
  end
end
echo "caps done"
.endc
.end
