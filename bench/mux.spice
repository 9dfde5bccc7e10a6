titer-rail mux, error of the selected input from the three off paths
.include ../circuit/divider.spice
.include ../circuit/mux.spice

* supply
Vvdd vdd 0 dc {vdd}

* rails and selects, set for each case below
Vrail0 rail0 0 dc 0
Vrail1 rail1 0 dc 0
Vrail2 rail2 0 dc 0
Vrail3 rail3 0 dc 0
Vsel0 sel0 0 dc 0
Vsel1 sel1 0 dc 0
Vsel2 sel2 0 dc 0
Vsel3 sel3 0 dc 0

* the mux under test, each input through its attenuator
Xdivider rail0 rail1 rail2 rail3 divided0 divided1 divided2 divided3 0 divider
Xmux divided0 divided1 divided2 divided3 vin sel0 sel1 sel2 sel3 vdd 0 mux
Iprobe 0 vin dc 0 ac 1

* off paths alone
* A second mux with every select low sees the same inputs through its own
* attenuators, and its vin follows the first's, so the current that its vin
* takes is the leakage of four off paths with the first's voltages across
* them.
Xdivider_off rail0 rail1 rail2 rail3 off_divided0 off_divided1 off_divided2 off_divided3 0 divider
Xmux_off off_divided0 off_divided1 off_divided2 off_divided3 off_vin 0 0 0 0 vdd 0 mux
Efollow follow_vin 0 vin 0 1
Vleak follow_vin off_vin dc 0

.csparam supply = {vdd}

.control
set worst = 0
foreach selected 0 1 2 3
  * attenuator ratio
  set ratio = 20
  if $selected = 1
    set ratio = 13
  end
  if $selected = 2
    set ratio = 7
  end
  if $selected = 3
    set ratio = 5
  end
  * the window's ends after division
  foreach end 0 1
    set level = 0.1
    if $end = 1
      set level = 0.4
    end
    foreach k 0 1 2 3
      alter vrail$k dc = 0
      alter vsel$k dc = 0
    end
    let rail = $ratio * $level
    alter vrail$selected dc = $&rail
    alter vsel$selected dc = $&supply
    ac lin 1 1 1
    let impedance_kohm = 1e-3 * mag(v(vin))
    set impedance = "$&impedance_kohm"
    op
    * The off paths push current out of their vin, which the follower takes.
    let leak_na = -1e9 * 0.75 * i(vleak)
    let error_mv = leak_na * $impedance * 1e-3
    echo "leak{$selected}_{$end}_na = $&leak_na"
    echo "impedance{$selected}_{$end}_kohm = $impedance"
    echo "error{$selected}_{$end}_mv = $&error_mv"
    if abs(error_mv) gt $worst
      let size = abs(error_mv)
      set worst = "$&size"
    end
    destroy all
  end
end
echo "off_error_mv = $worst"
.endc
.end
