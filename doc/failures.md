# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
simulations of the block named, at the corner named.

## Booster load too wide (autia_core)
The first core drew Rb as a 2 um wide rsil (1070 um long). Its body capacitance, about 0.09 fF/um2,
put roughly 190 fF on the CG gate, which doubled the regulated cascode's input inductance
L = C_G1 / (gm1 gm2). The input current peaked by 1.64 dB at tt, and by 3.3 dB with 0.75 pF of the
photodiode capacitance moved onto the pin. Fix: Rb drawn 0.5 um wide (270 um), which brought the
peaking to 0.76 dB at tt and 2.5 dB with the pad share, with the booster bias unchanged.

## Mirror gate filter let the operating point run away (autia_core)
The CG sinks first took their gate from the mirror's diode through a 2 kOhm rsil with a bypass
capacitor. In 2 of 24 fixed-seed mismatch samples at tt the operating point ended at a non-physical
solution (the sink gate at about 1e15 V, every sink off), which read as a 20 mV offset. The node had
no DC path but the resistor, whose r3_cmc model flattens at large voltage. Fix: the sinks share the
diode's gate node directly, and the bypass capacitor sits on that node.

## Bias cascode diodes sized for too much drop (autia_bias)
The PMOS cascode bias diode first drawn at W/L 0.25 put 1.9 V on itself and pushed the wide-swing
cascode on the right of the core into triode. The NMOS cascode diode at 2/2 um left only 0.12 to
0.15 V on the multiplied device's drain, marginal for weak inversion at 105 C. Fix: the PMOS diode
widened to 1.5/2 um (the mirror devices now sit at 0.30 to 0.45 V) and the NMOS diode made 1/3 um
(0.27 to 0.39 V on the multiplied device).

## Post-amplifier pair too short for matching (autia_post)
A pair at L = 0.5 um gave 2.4 mV input offset sigma. The kit's 3 nm length sigma does not scale with
area, and the threshold rolls off steeply at short L. Fix: L = 0.65 um and W = 240 um, about 1.1 mV,
at the cost of 40 % more input capacitance.

## Post-amplifier gain short of its target (autia_post)
The first sizing gave a gain of 1.52 instead of 1.80, because the pair's body effect (gmb/gm 0.14 to
0.16) multiplies the degeneration. Fix: Rl and Rdeg sized from Rl / ((1 + eta) Rdeg/2 + 1/gm).

## Output common mode below 1 V at ss_hot (autia_sf)
The followers' output sat at 0.97 V at ss_hot. The load drop is PTAT (a VT/R bias through an rsil
load, 0.98 V at 105 C) on a 3.0 V supply. Fix: the load drop held to 0.76 V at tt (pair gm/Id 11)
and the follower L to 0.7 um, which gives 1.02 V.

## Post-amplifier and followers too slow (autia_post)
The post-amplifier with the followers first reached only 0.61 to 0.70 GHz at tt, because the
followers' input (Cgd plus the lagging Cgs) sits on a 1.4 to 1.6 kOhm load. Fix: a 396 fF cap_cmim
across Rdeg (a zero near 360 MHz), giving 1.08 GHz with at most 0.63 dB of peaking.

## Split tails passed their mismatch to the output (autia_post)
Tails with 0.2 V of degeneration and L = 2 um gave 1.2 mV of output offset sigma, because split
tails pass about 75 % of a tail-current mismatch to the output. Fix: 0.3 V of degeneration and
94/4 um tails, giving 0.5 mV.

## Noise bench stopped short of its band (benches/noise.sp)
The noise sweep ran to 400 MHz, but ngspice's noise analysis stops at the last decade point below
the stop frequency (398 MHz), so the 1 to 400 MHz integral had no data at its upper edge and the
post script refused it. Fix: the noise sweep runs to 1 GHz and the integral is cut at 400 MHz.

## Noise analysis with a save list (benches/noise.sp)
With the bench's `save` list still in force, ngspice aborted the noise analysis ("no data saved for
Noise analysis"). Fix: `delete all` before the noise analysis.

## Operating point failed in some mismatch samples (all benches)
Some offset samples failed gmin and source stepping and fell back to ngspice's transient operating
point: 5 of 250 in the first run (ss_cold and ff_cold), 20 of 50 at ss_cold in a later one. Their
figures were sound, since the bias check passed, but a failed operating point is an error in this
project. The r3_cmc resistors see voltages far beyond their range in the first Newton steps, and
which samples fail moves with every change of options. itl1=1000 let the plain Newton iteration
settle on a non-physical point (tt at 3.6 V, seed 22), whose transient then stopped with 'timestep
too small'; noopiter moved the failures to ff_cold (18 samples). Fix: rshunt=1e12, a 1 TOhm shunt
from every node to ground, which left no sample without a converged operating point at ss_hot,
ss_cold and ff_cold and changed the offset figures by less than 0.1 mV.

## Pad share hidden from the loop bench (benches/loop.sp)
With part of the 1.5 pF placed directly on iin, the loop bench first read the current through the
50 Ohm, which still includes the pad's current, and reported 0.46 dB of peaking at tt. The current
into the regulated cascode is that current less the pad's, which peaks by 2.0 dB. Fix: the pad's
capacitor returns through its own 0 V source and its current is subtracted.

## Offset over its limit in the first cut (whole receiver)
The first cut missed the offset row at three corners: |mean| + 3 sigma was 12.4 mV at ss_hot, 12.1 at
ff_cold, 11.6 at ff_hot and 13.0 at ff, bcs, 105 C and 3.6 V (50 fixed-seed samples each). The mean
is the reference current's error times the transimpedance (+6 mV at ss_hot, -4 to -5 mV at the fast
corners) and cannot be trimmed away. The random part came mostly after the core: with mismatch in
one block at a time at ss_hot (30 seeds), the post-amplifier gave 2.4 mV sigma at the output, the
followers 1.3, the core 0.85 and the bias 0.3. Three changes, each simulated on its own before the
next, brought the row within its limit on its 50 fixed seeds:
- Post-amplifier and followers. Rd went from 1.0 to 1.6 kOhm and the post-amplifier's gain from
  1.85 to 1.17, so its input offset counts less. Cascodes with their gates on vdd keep the pair's
  Miller capacitance off vos, which pays for the larger Rd; the pair is 240/0.8 um, the loads and
  degeneration resistors are wider, and the followers are 200/1.6 um. Output sigma at ss_hot: post
  2.4 to 1.1 mV, followers 1.3 to 0.6 mV; bandwidth at ss_hot 300 to 284 MHz.
- Core current. The CG current went from 0.3 to 0.2 mA, with a wider CG device and more booster
  current to keep gm1, Rin and the booster's damping; every offset current of the core scales with
  the CG current. Core sigma at ss_hot: 0.81 to 0.51 mV.
- Bias unit area. The bias core's Vth mismatch, set against n VT ln 8 (about 70 mV), gave the
  reference current a 1 % error; the unit and the eight-times device went from L = 1 to 2 um at the
  same W/L. Bias share at ss_hot: 0.38 to 0.31 mV.

Variants tried on the way and dropped: a larger pair (260 to 330 um2, L = 1.3 um), whose vos pole
fell to 100 to 150 MHz because its gate-bulk capacitance is never bootstrapped; one tail with two
source resistors, whose mismatch replaced the tails' and whose bodies loaded the sources; a long,
narrow pair (80 to 150 um by 1.5 to 3 um), 150 to 220 MHz for no offset gain; followers at 200 to
250 uA, which took the ff_cold output common mode over 2 V; Rd of 2.0 kOhm with the 0.3 mA core,
274 MHz at ss_hot and 2.01 V of output common mode at ff_cold. Block sigmas from 30 seeds scatter by
about 13 %, so the sizing was checked with 100 to 200 seeds.

The margin is nil. On the row's own 50 seeds ss_hot reads 9.75 mV, but 200 other seeds (1001 to
1200, operating point only) give a mean of +6.5 mV and a 3 sigma of 4.1 mV at ss_hot, 10.6 mV in
all, and 10.1 mV at ff, bcs, 105 C and 3.6 V.

## CG sinks out of saturation at the hot corners (autia_core)
The CG sinks and the 20 uA reference sink sat 0.04 V (ss_hot) to 0.17 V (ff_hot) below saturation.
At 105 C iin, one booster Vgs above ground, sits lowest (0.71 V at ff_hot), while the drop on the
sinks' degeneration, a VT/R current through an rsil, is PTAT. The sinks' currents then depend on
iin, which moved the offset's mean. Fix: the degeneration drop cut from 0.43 to 0.30 V at tt and the
mirror unit widened from W/L 4 to 6, which leaves at least 0.04 V at ff_hot and 0.16 V at ss_hot.
