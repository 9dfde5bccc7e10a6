titer-rail decision noise referred to the divided input, an estimate from .noise and kT/C
.include ../circuit/sampler.spice
.include ../circuit/dac.spice
.include ../circuit/comparator.spice
.include ../circuit/routes.spice

* KLU breaks .noise.
.options sparse

.param hold_noisy = 0

* supply, references and bias
Vvdd vdd_source 0 dc {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 dc {vref}
Rref vref_source vref {rref}
Vvcm vcm_source 0 dc {vcm}
Rcm vcm_source vcm {rcm}
Ibias ibias 0 {ibias}

* divided input on every bottom plate
* Sampling gates and plate drivers are off, and the source drives the plates
* in place of the code, so that the gain and the input-referred noise are
* those from the divided input.
Vdivided divided 0 dc 0.25 ac 1
Vtrack track 0 dc 0
Vreset reset_top 0 dc 0
Vdrive dac_drive 0 dc 0
Vbits bits 0 dc 0
Xsampler divided divided divided divided divided divided divided divided divided divided divided top replica vcm
+ track reset_top dac_enable vdd 0 sampler
Xdac divided divided divided divided divided divided divided divided divided divided top bits bits bits bits bits bits bits bits
+ bits dac_drive dac_enable vref vdd 0 dac

* floating top plate and replica held at vcm
* 10 MOhm keeps the gate leakage's offset small and puts the hold corner
* at a few kHz, far inside the band. The resistors make noise only in the
* kT/C run, where they stand for the reset switches.
Rhold_top top vcm 10Meg noisy={hold_noisy}
Rhold_replica replica vcm 10Meg noisy={hold_noisy}

* comparator, latch in reset as it is while the preamp amplifies
Vclk clk_source 0 dc 0
Rclk clk_source clk 100
Xcomparator replica top clk q ibias vdd 0 comparator
Xload q_load q vdd 0 sg13g2_buf_1

* estimated routes between the leaves, those of the divided input on the source
Xroutes divided divided divided divided divided divided divided divided divided divided divided divided divided
+ divided divided dac_enable top replica vcm vref 0 routes

* rppd noise check
* The drawn comparator's devices are renumbered, so its loads cannot be named
* here. A load segment of the same size on its own 1 pF, under the same
* options, must show that rppd makes its thermal noise.
Xcheck divided check 0 rppd w=1.8u l=28.55u b=0
Ccheck check 0 1p

.control
echo "noise_estimate: the figures below are an estimate from .noise of the preamp and kT/C of the held plates, not a clocked noise simulation, and the latch share is assumed"

* gains from the divided input
* The comparator's inputs see the in-channel gain, its preamp outputs that
* times the preamp's.
ac lin 1 1e6 1e6
let gain_in = mag(v(replica) - v(top)) / mag(v(divided))
let gain_out = mag(v(xcomparator.outp) - v(xcomparator.outn)) / mag(v(divided))
set gain = "$&gain_in"
set output_gain = "$&gain_out"

* preamp at its outputs
* From 1 Hz: the flicker below 1 kHz adds about 0.2 % here.
noise v(xcomparator.outp, xcomparator.outn) Vdivided dec 20 1 10G 1
let preamp_uv = 1e6 * onoise_total / $output_gain
set preamp_uv = "$&preamp_uv"

* rppd thermal noise on the check segment
* kT/C of 1 pF is 57 uV at -40 C and 74 uV at 125 C.
noise v(check) Vdivided dec 20 1 10G 1
let check_uv = 1e6 * "onoise_total_n.xcheck.nr1_body thermal noise"
set check_uv = "$&check_uv"

* kT/C of the top plate and the replica
* With both held through resistors, the integrated noise of replica minus top
* is what the reset edge freezes on them: the frozen charge depends only on
* the capacitances, whichever resistors made it.
alterparam hold_noisy = 1
reset
noise v(replica, top) Vdivided dec 20 1 10G 1
let ktc_top_uv = 1e6 * onoise_total_rhold_top / $gain
let ktc_replica_uv = 1e6 * onoise_total_rhold_replica / $gain
let ktc_uv = sqrt(ktc_top_uv^2 + ktc_replica_uv^2)

* latch share, assumed
* The StrongARM decides in a transient that .noise cannot follow. Its own
* input-referred noise is taken as 0.5 mV rms, a round figure for a pair of
* 4 um^2 a device, not a simulated one, and is carried to the divided input
* through the simulated gain.
let latch_uv = 500 / $output_gain

let preamp_uv = $preamp_uv
let gain = $gain
let output_gain = $output_gain
let check_uv = $check_uv
let total_uv = sqrt(preamp_uv^2 + ktc_uv^2 + latch_uv^2)

if check_uv gt 40
  echo "gain = $&gain"
  echo "output_gain = $&output_gain"
  echo "rppd_check_uv = $&check_uv"
  echo "preamp_uv = $&preamp_uv"
  echo "ktc_top_uv = $&ktc_top_uv"
  echo "ktc_replica_uv = $&ktc_replica_uv"
  echo "ktc_uv = $&ktc_uv"
  echo "latch_uv = $&latch_uv"
  echo "total_uv = $&total_uv"
else
  echo "noise_failed: rppd makes no thermal noise in .noise, so no figure is printed"
  quit 1
end
.endc
.end
