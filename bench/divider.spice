titer-rail attenuator Thevenin resistance and ratio
.include ../circuit/divider.spice
.include ../circuit/mux.spice

* rails held at their nominal levels
Vrail0 rail0 0 dc 5.0
Vrail1 rail1 0 dc 3.3
Vrail2 rail2 0 dc 1.8
Vrail3 rail3 0 dc 1.2

* supply and mux load, input 0 selected
Vvdd vdd_source 0 dc {vdd}
Rvdd vdd_source vdd 1
Cvdd vdd 0 100p
Rsel0 vdd sel0 1k
Rsel1 sel1 0 1k
Rsel2 sel2 0 1k
Rsel3 sel3 0 1k
Xdivider rail0 rail1 rail2 rail3 out0 out1 out2 out3 0 divider
Xmux out0 out1 out2 out3 vin sel0 sel1 sel2 sel3 vdd 0 mux
Cvin vin 0 2.2p

* small-signal test currents, one output at a time
Itest0 0 out0 dc 0 ac 0
Itest1 0 out1 dc 0 ac 0
Itest2 0 out2 dc 0 ac 0
Itest3 0 out3 dc 0 ac 0

.csparam top_lsb = {0.4 * 256 / vref}

.control
op
let ratio0 = v(out0)/v(rail0)
let ratio1 = v(out1)/v(rail1)
let ratio2 = v(out2)/v(rail2)
let ratio3 = v(out3)/v(rail3)
echo "ratio0 = $&ratio0"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"

* ratio errors, and what they are in LSB at 0.4 V, the top of each window
let error0 = 100 * (20 * ratio0 - 1)
let error1 = 100 * (13 * ratio1 - 1)
let error2 = 100 * (7 * ratio2 - 1)
let error3 = 100 * (5 * ratio3 - 1)
let error0_lsb = error0 * top_lsb / 100
let error1_lsb = error1 * top_lsb / 100
let error2_lsb = error2 * top_lsb / 100
let error3_lsb = error3 * top_lsb / 100
echo "ratio_error0_pct = $&error0"
echo "ratio_error1_pct = $&error1"
echo "ratio_error2_pct = $&error2"
echo "ratio_error3_pct = $&error3"
echo "ratio_error0_lsb = $&error0_lsb"
echo "ratio_error1_lsb = $&error1_lsb"
echo "ratio_error2_lsb = $&error2_lsb"
echo "ratio_error3_lsb = $&error3_lsb"

* Each ac makes a new plot, so each result is printed and kept in a
* variable before the next one.
alter Itest0 acmag = 1
ac lin 1 1k 1k
let thevenin = mag(v(out0))/1000
echo "thevenin0_kohm = $&thevenin"
set thevenin0 = "$&thevenin"
alter Itest0 acmag = 0
alter Itest1 acmag = 1
ac lin 1 1k 1k
let thevenin = mag(v(out1))/1000
echo "thevenin1_kohm = $&thevenin"
set thevenin1 = "$&thevenin"
alter Itest1 acmag = 0
alter Itest2 acmag = 1
ac lin 1 1k 1k
let thevenin = mag(v(out2))/1000
echo "thevenin2_kohm = $&thevenin"
set thevenin2 = "$&thevenin"
alter Itest2 acmag = 0
alter Itest3 acmag = 1
ac lin 1 1k 1k
let thevenin = mag(v(out3))/1000

* worst of four
let worst = $thevenin0
if $thevenin1 > worst
  let worst = $thevenin1
end
if $thevenin2 > worst
  let worst = $thevenin2
end
if thevenin > worst
  let worst = thevenin
end
echo "thevenin3_kohm = $&thevenin"
echo "thevenin_kohm = $&worst"
.endc
.end
