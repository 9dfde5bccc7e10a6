titer-rail comparator input offset by bisection
.include ../circuit/comparator.spice

.param vdiff=0 vpreset=-10m

* supply and bias
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Ibias ibias 0 {ibias}

* inputs from vcm through rcm into the product's loads
* One cycle at the preset level decides first, then the trial level is
* applied at 100 ns and judged by the evaluation from 150 to 200 ns.
Vip inp_source 0 pwl(0 {vcm + vpreset / 2} 100n {vcm + vpreset / 2} 101n {vcm + vdiff / 2})
Vin inn_source 0 pwl(0 {vcm - vpreset / 2} 100n {vcm - vpreset / 2} 101n {vcm - vdiff / 2})
Rip inp_source inp {rcm}
Rin inn_source inn {rcm}
Cip inp 0 1p
Cin inn 0 2.2p

* latch clock, high for the second half of each 100 ns cycle
Vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_source clk 100

XDUT inp inn clk q ibias vdd 0 comparator
Xload q_load q vdd 0 sg13g2_buf_1

.control
* One bisection from each starting state of q, 13 transients each: the ends
* of the search first, then the bracket halved down to 0.02 mV.
let trips = vector(2)
let round = 0
let failed = 0
dowhile round lt 2
  let preset = -10m
  if round = 1
    let preset = 10m
  end
  alterparam vpreset = $&preset
  let low = -20m
  let high = 20m
  let steps = 0
  dowhile steps lt 13
    let trial = 0.5 * (low + high)
    if steps = 0
      let trial = low
    end
    if steps = 1
      let trial = high
    end
    alterparam vdiff = $&trial
    reset
    tran 0.05n 200.5n
    meas tran preset_q find v(q) at=99.9n
    meas tran trial_q find v(q) at=200n
    meas tran supply find v(vdd) at=200n
    let decided = trial_q gt 0.5 * supply
    let started = preset_q gt 0.5 * supply
    if started = (preset gt 0)
      let failed = failed
    else
      echo "offset search: the preset at $&preset left q wrong"
      let failed = 1
    end
    if steps = 0
      if decided
        echo "offset search: low end $&trial reads 1"
        let failed = 1
      end
    end
    if steps = 1
      if decided = 0
        echo "offset search: high end $&trial reads 0"
        let failed = 1
      end
    end
    if steps gt 1
      if decided
        let high = trial
      else
        let low = trial
      end
    end
    let steps = steps + 1
  end
  let trips[round] = 500 * (low + high)
  let round = round + 1
end
if failed = 0
  let offset_mv = 0.5 * (trips[0] + trips[1])
  let hysteresis_mv = trips[1] - trips[0]
  let resolution_mv = 1000 * (high - low)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "resolution_mv = $&resolution_mv"
end
.endc
.end
