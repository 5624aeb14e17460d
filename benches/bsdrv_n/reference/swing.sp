* og_bsdrv_n swing and boost at 200 MHz, eight cycles from the operating point

* SUPPLIES
vvdd VDD 0 {vdd}
vvss VSS 0 0

* CLOCK AND A THROUGH KIT INVERTERS
* Precharge phases start at 0.5 + 5 k ns, and A alternates from cycle to
* cycle (A = 0 in cycle 1), changing in the middle of each precharge phase.
vclk clk0 0 pulse({vdd} 0 0.5n 50p 50p 2.45n 5n)
va a0 0 pulse({vdd} 0 1.75n 50p 50p 4.95n 10n)
xclk1 clk1 clk0 VDD VSS sg13g2_inv_1
xclk2 CLK clk1 VDD VSS sg13g2_inv_4
xa1 a1 a0 VDD VSS sg13g2_inv_1
xa2 A a1 VDD VSS sg13g2_inv_4

* DRIVER
xdut CLK A Y VDD VSS og_bsdrv_n
cy Y VSS {cload}

.control
set num_threads=1
tran 2p 40.5n 0 5p

* LEVELS AT THE PHASE ENDS OF CYCLES 2 TO 8
meas tran vsup find v(VDD) at=1n
echo "supply $&vsup"
foreach cycle 2 3 4 5 6 7 8
  let precharge_end = (5 * $cycle - 2) * 1e-9
  let evaluate_end = (5 * $cycle + 0.5) * 1e-9
  let precharge_start = (5 * $cycle - 4.5) * 1e-9
  meas tran y_p find v(Y) at=$&precharge_end
  meas tran y_e find v(Y) at=$&evaluate_end
  meas tran nb_p max v(xdut.nb) from=$&precharge_start to=$&precharge_end
  echo "phase p$cycle high $&y_p"
  echo "peak p$cycle $&nb_p"
end
foreach cycle 2 4 6 8
  let evaluate_end = (5 * $cycle + 0.5) * 1e-9
  meas tran y_e find v(Y) at=$&evaluate_end
  echo "phase e$cycle low $&y_e"
end
foreach cycle 3 5 7
  let evaluate_end = (5 * $cycle + 0.5) * 1e-9
  meas tran y_e find v(Y) at=$&evaluate_end
  echo "phase e$cycle high $&y_e"
end
.endc
.end
