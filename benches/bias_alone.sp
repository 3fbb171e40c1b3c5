autia bias_alone: the bias cell alone, started from the dead state, its outputs into diode loads
.include bias_probe.inc
VDD vdd 0 {vdd}
Xbias vdd 0 vdd 0 ibc ibp ibf ibd autia_bias

* START-UP BRANCH PROBE
* the branch current is the voltage over the kick resistor times the conductance of its replica
XRrst rst rst_mid 0 rsil w=0.5u l=24.33u b=0
XRrst2 rst_mid 0 0 rsil w=0.5u l=24.33u b=0
Vrst rst 0 1

* LOADS
* the blocks' own bias diodes: the core's reference pair over R0, the post-amplifier's and the
* followers' diodes over their source resistors
Vibc ibc lc 0
XLC lc lc sc 0 sg13_hv_nmos w=32u l=2u ng=2
RLC sc 0 15k
Vibp ibp lp 0
XLP lp lp sp 0 sg13_hv_nmos w=8u l=8u
RLP sp 0 20k
Vibf ibf lf 0
XLF lf lf sf 0 sg13_hv_nmos w=4u l=4u
RLF sf 0 15k
* the decision-level loop's input diode, as in adaptive mode
Vibd ibd ld 0
XLD ld ld 0 0 sg13_hv_nmos w=4u l=4u

* DEAD START
* The core's gates are held off by .ic during the operating point only (no uic), so the
* transient starts from zero core current at full supply.
.ic v(xbias.ngate)=0 v(xbias.pgate)={vdd}

.control
set num_threads=1
save xbias.nr xbias.st_a xbias.st_b vrep#branch vrst#branch vibc#branch vibp#branch vibf#branch
tran 10n 40u
let ibias = v(xbias.nr) * (-i(vrep))
let istart = (v(xbias.st_a) - v(xbias.st_b)) * (-i(vrst))

* STEADY STATE
let final = -1
meas tran final avg ibias from=35u to=40u
let start = -1
meas tran start find ibias at=0
let ibc = -1
meas tran ibc avg i(vibc) from=35u to=40u
let ibp = -1
meas tran ibp avg i(vibp) from=35u to=40u
let ibf = -1
meas tran ibf avg i(vibf) from=35u to=40u
* a failed measure leaves 1 A, which holds every figure back
let istart_end = 1
meas tran istart_end avg istart from=35u to=40u

* START-UP TIME
* The current is settled once it stays within 2 % of its steady value. A core that never
* starts, or ends outside 0.75 to 1.35 of its 10 uA design, reads the whole record, 40 us.
let t_start = 40u
if final > 7.5u & final < 13.5u & start < 0.1u & start > -0.1u
  let band = 0.02 * final
  let error = abs(ibias - final) - band
  let t_low = -1
  meas tran t_low when error=0 cross=last
  if t_low > 0
    let t_start = t_low
  end
end

if final > 0 & ibc > 0 & ibp > 0 & ibf > 0 & istart_end < 1
  let ibias_ua = final * 1e6
  let istart_ua = istart_end * 1e6
  let t_start_us = t_start * 1e6
  let ibc_ua = ibc * 1e6
  let ibp_ua = ibp * 1e6
  let ibf_ua = ibf * 1e6
  print ibias_ua t_start_us ibc_ua ibp_ua ibf_ua istart_ua
end
.endc
.end
