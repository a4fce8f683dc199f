bacsint op-amp open-loop gain over the output range, 2 pF load
.include netlist/csi_opamp.spice

vsupply vdd 0 {vdd}
ireference 0 iref 7.5u
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle1 vdd ib1 60k
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k

* the input stands at the reference, and the fixture sets out through 1 GH
.param level=0.9
vreference inp 0 dc 0.5 ac 1
xamp inp inm out ib0 vdd 0 csi_opamp
lfixture out fixture_mid 1G
vfixture fixture_mid inm dc {level - 0.5}
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
foreach level 0.45 0.7 0.9 1.1 1.3 1.45 1.55
  alterparam level = $level
  reset
  op
  set out_level = "$&v(out)"
  ac dec 10 100 1k
  let gain = v(out)/(v(inp) - v(inm))
  let a0_db = db(abs(gain[0]))
  echo "out at $out_level V"
  echo "a0_db = $&a0_db"
end
.endc
.end
