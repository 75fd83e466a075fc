* sense_noise: input-referred noise of the column's StrongARM, an estimate from .noise

* Devices are silent in transient, so the figure is an estimate. We take the
* amplifier's input-referred density with SAE high and the pair in saturation,
* as while it integrates, and integrate it over the noise bandwidth of an
* integrator, 1 / (2 T), with T the integration time from a short transient. The default SPARSE solver is
* kept, since KLU breaks .noise.

* supplies and reference, with bench decoupling on VREF
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF_SRC VREF_SRC 0 {vdd-vref_drop}
RVREF VREF_SRC VREF 1k
CVREF VREF 0 10p

* both inputs at VREF, the AC input on RBL, SMP and CAL open
VIN RBL VREF dc 0 ac 1
VREF_IN REF VREF dc 0

* SAE starts high for the operating point, then fires once at 2 ns for the
* integration time. Code 16 with SRCH loads both integrating nodes equally.
VSAE SAE_SRC 0 pwl(0n {vdd} 0.2n {vdd} 0.3n 0 2n 0 2.1n {vdd})
XBSAE SAE SAE_SRC VDD VSS sg13g2_buf_1
VPRE_B PRE_B_SRC 0 {vdd}
XBPRE_B PRE_B PRE_B_SRC VDD VSS sg13g2_buf_1
VSMP SMP_SRC 0 0
XBSMP SMP SMP_SRC VDD VSS sg13g2_buf_1
VCAL CAL_SRC 0 0
XBCAL CAL CAL_SRC VDD VSS sg13g2_buf_1
VSRCH SRCH_SRC 0 {vdd}
XBSRCH SRCH SRCH_SRC VDD VSS sg13g2_buf_1
VTRIM_HIGH TRIM_HIGH_SRC 0 {vdd}
XBTRIM_HIGH TRIM_HIGH TRIM_HIGH_SRC VDD VSS sg13g2_buf_1
VTRIM_LOW TRIM_LOW_SRC 0 0
XBTRIM_LOW TRIM_LOW TRIM_LOW_SRC VDD VSS sg13g2_buf_1

XS RBL REF VREF PRE_B SMP CAL SRCH SAE TRIM_HIGH TRIM_LOW TRIM_LOW TRIM_LOW TRIM_LOW DEC Q VDD VSS sram_column_sense
CQ Q 0 20f
CDEC DEC 0 20f

* For the noise analysis only, both integrating nodes are held at VDD - 0.2 V
* through inductors that are open at the analysis frequencies. The pair then
* carries the tail current in saturation, as while it integrates, and the
* latch is off. The resistors stay open for the transient. The node between
* each resistor and its inductor carries 1 fF, since with the extracted column
* that bare node stopped the transient at fast_hot with a time step too small.
VHOLD HOLD 0 {vdd-0.2}
RHOLD_RBL HOLD HOLD_RBL 1e12 noisy=0
LHOLD_RBL HOLD_RBL xs.int_rbl 1
CHOLD_RBL HOLD_RBL 0 1f
RHOLD_REF HOLD HOLD_REF 1e12 noisy=0
LHOLD_REF HOLD_REF xs.int_ref 1
CHOLD_REF HOLD_REF 0 1f
.ic v(xs.dec_set)=0 v(xs.dec_reset)={vdd}

.control
* integration time, from the tail's gate to the start of regeneration
save v(vdd) v(xs.sae_i) v(xs.int_rbl) v(xs.int_ref)
tran 2p 3n
meas tran vsup find v(vdd) at=0.1n
let half = vsup / 2
let level = vsup - 0.4
let cm = (v(xs.int_rbl) + v(xs.int_ref)) / 2
meas tran tail_on when v(xs.sae_i)=$&half rise=1 from=1.9n to=3n
meas tran regeneration when cm=$&level fall=1 from=$&tail_on to=3n
let integration = regeneration - tail_on
let bandwidth = 0.5 / integration
set integration = "$&integration"

* A linear sweep up to the noise bandwidth, summed as rectangles. Flicker noise
* below the first point is left out, since the search trims it with the offset.
let fstep = bandwidth / 400
set fstep = "$&fstep"
alter rhold_rbl = 1
alter rhold_ref = 1
save all
noise v(xs.int_ref, xs.int_rbl) vin lin 400 $&fstep $&bandwidth
setplot noise1
let density = inoise_spectrum
let density_nv = 1e9 * density[0]
let fstep = $fstep
let total = sqrt(mean(density * density) * 400 * fstep)
let input_noise = 1e6 * total
let integration_ps = 1e12 * $integration
let gain = onoise_spectrum[0] / inoise_spectrum[0]

echo "integration_ps = $&integration_ps"
echo "density_nv_per_rthz = $&density_nv"
echo "integrator_gain = $&gain"
if gain gt 2
  echo "input_noise_uv = $&input_noise"
else
  echo "the pair does not amplify at the held point, so the estimate does not hold"
end
.endc

.end
