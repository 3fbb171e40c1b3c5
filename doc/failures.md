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

## Offset short of its 9 mV design margin (autia_bias, autia_post, autia_sf)
The offset row has a limit of 10 mV, and we design for at most 9 mV on the row's 50 fixed seeds at
every corner and below 10 mV on a population of 200 other seeds. Before the changes below the
receiver read 9.75 mV at ss_hot and 9.30 mV at ff, bcs, 105 C, 3.6 V (the first core netlist). The
attempts ran on the core as re-cut for its layout (mirror as 6/2 um units, resistors as segments).
All figures here are on the schematic.

The mean is Zt (Ipd - Iref). Zt follows rsil and Iref follows VT / R of the same rsil, so at the hot
corners the mean is about Zt x 20 uA x 0.14 / (1 +- 0.14), 5.3 mV at ss_hot and 5.6 mV at ff_hot,
3.6 V, however Iref is centred. The bias core also sits in moderate inversion, which raises its
current over VT ln 8 / R by 11 % at ss_hot and 13.7 % at ff_hot, so the hot means differ by a
further 0.5 mV. The random part was split by turning mismatch off block by block (operating point,
seeds 1001 to 1060, ss_hot): post-amplifier 1.00 mV sigma (its pair alone 0.97), followers 0.54,
core 0.58, bias 0.35 (the PMOS mirror tops 0.30).

Three attempts, each run on the 50 fixed seeds (`signoff sim signoff/autia.toml offset --schematic`),
|mean| + 3 sigma in mV. The kept design is attempt 2 with the centring described last, run on the
extracted core (`signoff sim signoff/autia.toml offset`):

| attempt | ss_hot | ff_hot, 3.6 V | ff_hot | ff_cold | ss_cold | tt |
|---|---|---|---|---|---|---|
| before | 9.75 | 9.30 | 8.81 | 8.66 | 6.26 | 3.5 |
| 1 | 9.37 | 9.47 | 9.08 | 8.45 | 5.91 | 3.60 |
| 2 | 9.29 | 9.17 | 8.80 | 8.22 | 5.87 | 3.45 |
| 3 | 9.19 | 9.12 | 8.75 | 8.19 | 5.81 | 3.41 |
| kept | 8.81 | 9.56 | 9.18 | 8.44 | 5.61 | 3.77 |

- Attempt 1. The post-amplifier pair and the followers are drawn as separate units (six 40/0.8 um
  and four 50/1.6 um a side, same totals), because the kit draws its 3 nm length error once an
  instance whatever the width. The bias PMOS mirror tops and outputs went from L = 2 to 6 um for a
  lower gm/Id. ibc was made 1.6 % larger than twice the core current to centre the reference
  between ss_hot and ff_hot. Sigma at ss_hot: post-amplifier 1.00 to 0.80 mV, followers 0.54 to
  0.46, bias 0.35 to 0.18. Means moved from +6.5 / -5.3 mV to +6.0 / -5.8 mV (ss_hot / ff_hot,
  3.6 V), but the fixed seeds drew a larger sigma at ff_hot, 3.6 V than before.
- Attempt 2. The post-amplifier's gain was cut by 2 % (degeneration 952 to 979 Ohm), which leaves
  60.33 dBOhm at ff_cold, and ibc was set 1.3 % over twice the core current. This is the design
  kept, with the centring below.
- Attempt 3. The post-amplifier loads were widened from 3 to 4.5 um (load mismatch 0.27 to 0.18 mV
  at ss_hot) and ibc set 1.45 % over. It gained 0.1 mV but cost 19 MHz at ss_hot (274 against
  293 MHz), so it was dropped.

Variants simulated on the way and dropped:
- A longer pair (six 40/1.2 um units a side): post-amplifier sigma 0.64 mV, but 189 MHz at ss_hot
  and 238 MHz at tt, and 59.9 dBOhm at ff_cold unless the degeneration is shortened.
- A wider pair (nine 40/0.8 um units): 225 MHz at ss_hot.
- Followers at L = 2 um or W = 300 um: sigma 0.41 mV, but 267 and 252 MHz at ss_hot. A larger
  boost capacitor buys the bandwidth back only with 2 dB of peaking at ss_hot.
- A bias core twice as wide (deeper weak inversion, less skew between ss and ff): the start-up
  detector, which mirrors the unit device, could no longer hold its sense node low, the start-up
  branch stayed on at every corner and the offset read -14 mV at tt.
- A bias core at a quarter of its W/L (to help the detector): moderate inversion, Iref 42 % high at
  tt and a spread like a strong-inversion reference.

The mean cannot be cut further in the post-amplifier, the followers or the bias. Its floor is set by
rsil's process spread and by Zt's temperature coefficient, so a lower floor needs either a gain
that drifts less than rsil with temperature or a trimmed reference, and both change the
architecture. The random part left is the post-amplifier pair (about 0.7 mV), the core (0.58 mV,
mostly the CG sinks at 0.41 mV), the followers (0.46 mV) and the bias (0.18 mV). The pair and the
followers are held at their size by the bandwidth at ss_hot (293 MHz against 250).

The corner crossings then showed the offset at ff devices with wcs passives, 105 C and 3.6 V at
10.07 mV (mean +6.5 mV, 50 fixed seeds, extracted core), because ff devices give the chain more gain
than ss devices at the same rsil. ibc was raised to 2.4 % over twice the core current, which moves
the nominal means to +6.1 mV there, -6.2 mV at ss with bcs passives, 105 C, 3.6 V, -6.1 mV at
ff_hot, 3.6 V and +5.5 mV at ss_hot. The worst corner of the row is then ff_hot at 3.6 V instead of
ss_hot, at 9.56 mV on the fixed seeds. On 200 other seeds (`make offset-population`) the kept design
reads 9.03 mV at ss_hot and 9.64 mV at ff_hot, 3.6 V, both below 10 mV. With the spread of Zt across
the corners and crossings no centring brings all of them under 9 mV.


## Re-cut core moved the offset's fixed seeds (autia_core)
Cutting the mirror into 44 separate units and the halves into ABBA instances left the nominal
offset where it was (0.17 mV at tt with no mismatch), but the 50 fixed seeds then drew other
mismatch: at ss_hot the row read 10.68 mV (sigma 1.29 mV) against 9.75 mV before, on the
schematic with the estimated wire loads in both runs. The shift, about two standard errors of the
mean and of sigma, shows that the row had no margin rather than that the re-cut is worse. Fix: the
offset work below was closed on the re-cut netlist.

## Segmented resistors lifted the bandwidth (autia_core)
The re-cut first split only the transistors, which cost 2 MHz and 2 degrees of input phase at tt
through their extra junction area. Segmenting Rd and Rb then gave 9 MHz back: the kit's rsil model
puts half of a bar's body capacitance at each of its ends, so a chain of segments keeps most of it
on inner nets instead of on vos and gs. The figures are kept from the segmented netlist, which is
what the layout draws.

## First floorplan loaded the input and the booster nodes (layout)
The first floorplan ran every net along the far side of the array on long metal3 tracks to metal4
spines: the extraction gave 88 fF on gs, 66 fF on vos and 141 fF on iin, against 4, 8 and 10 fF of
estimated wire load. Fix: the spines placed beside the transistor rows, each drawn only as long as
its connections, and the Rb and Rd chains turned so their ends face the rows: 35, 22 and 93 fF.

## DRC on the generators' small pads and on painted rings (layout)
The kit generator's separate gate pads (0.23 x 0.29 um) and the 0.5 um rsil heads fall under the
Metal2 minimum area (112, then 56 errors), and on a 0.6 um painted substrate ring Magic snaps its
contacts only 0.05 um from the diffusion edge (about 3,400 Cnt.c and Cnt.g2 errors). Fix: the pads
and heads grown outward on Metal2, and the rings drawn as 0.8 um of tap diffusion with a 0.36 um
contact strip in the middle.

## Start-up branch left on cold at the highest supply (autia_bias)
The corner crossings (`make crossings`) found the start-up branch still carrying 0.73 uA at ss
devices with wcs passives, -40 C, 3.6 V and 1.37 uA at ff devices with wcs passives, -40 C, 3.6 V,
against at most 0.1 uA. The detector (20/1 um) could not hold its sense node low against the
always-on pull-up, which is strongest at 3.6 V, while the bias unit's gate sits lowest there; sense
stayed at 0.74 V and the kick device conducted. Fix: the detector drawn as 40/2 um, the unit's W/L
at its length: the branch then carries 6 pA and 0.18 nA at those crossings, and the dead start
still settles within 0.7 us at every corner. Row startup_branch_off_cold_high_supply keeps both
crossings in CI, as corners ss_wcs_cold_high and ff_wcs_cold_high of signoff/autia_bias.toml.

## Transimpedance short at slow devices with fast passives (whole receiver)
At ss devices with bcs passives, -40 C and 3.0 V the crossings gave 59.79 dBOhm against at least
60, on the extracted core. The rsil is as low as at ff_cold, but ss devices take about 6 % of the
chain's gain: 0.18 dB is the lower supply (60.15 dBOhm at ff devices, 3.0 V) and 0.36 dB the slower
pair and followers. Three attempts, each run with `signoff sim crossings/autia_crossings.toml ac
--corner ss_bcs_cold_low` and the rows' corners:
- post-amplifier degeneration back from 979 to 952 Ohm: 59.96 dBOhm, still short;
- degeneration rsil 67 um long (about 940 Ohm): 60.06 dBOhm, 66.85 dBOhm and 284 MHz at ss_hot;
- degeneration rsil 65 um long (about 910 Ohm): 60.24 dBOhm, 67.04 dBOhm and 278 MHz at ss_hot.
The offset's mean grows with the gain: on the row's 50 fixed seeds (`signoff sim signoff/autia.toml
offset --corner ff_hot,ss_hot`) the 67 um degeneration gives 9.84 mV at ff_hot and 3.6 V and the
65 um one 10.04 mV, over the limit, against 9.56 mV with the kept 70 um. The 70 um degeneration is kept, and the
crossing stays listed in signoff/pending with the corner it needs. Both rows are set by the spread
of an rsil transimpedance across corners: the floor of the offset at the hot corners and the
transimpedance at the cold fast-resistor ones move together with the gain.

## Model noise counted the photodiode resistor twice (model bench)
The first model bench gave the model 0.2049 uA rms of input noise at tt against the transistors'
0.2021 uA. The input noise density is fitted to the noise bench, whose photodiode model already
holds the 50 Ohm resistor's thermal noise, and the model's own deck put a noisy 50 Ohm in front of it
again. Fix: the model deck's photodiode resistor is noiseless (noisy=0). At ss_hot the model then
reads 0.20524 uA against 0.20523 uA (`signoff sim signoff/autia.toml model --corner ss_hot`).

## Cubic compression hidden by the solver's tolerance (model)
A DC sweep of the model at 40 uA gave an output without its cubic term: 3.3 uV of compression on
32 mV is below ngspice's default reltol of 1e-3, so Newton stopped on the linear step from the
previous point. Every deck that measures the model's levels or distortion sets a tight reltol
(1e-7) and vntol. The model bench itself runs the model in ac and .noise only, which are linear.


## Transimpedance short at ss_cold with bcs passives, a locked corner now (autia_post, autia_sf)
The locked ss_cold corner now takes bcs passives, where the crossing above read 59.79 dBOhm. We
split the chain's gain at 10 MHz into its stages with a scratch deck on the schematic (core
extracted), at the locked corners and at ff_cold with 3.0 V. The core's transimpedance is alike at
ss_cold and ff_cold (1096.6 and 1096.1 Ohm), so the device corner acts only after it. The
post-amplifier gives 1.077 at ss_cold against 1.116 at ff_cold (3.6 %), because 1/gm is a fifth
of its source resistance. The followers give 0.8265 against 0.8489 (2.7 %), and that share
follows the output common mode through the body effect, not the process (0.8376 at ss_cold with
3.6 V, 0.8386 at ff_cold with 3.0 V). Meeting 60.3 dBOhm at ss_cold while the offset at ff_hot
and 3.6 V stays under 10 mV needs the ratio of the transimpedance at ff_hot, 3.6 V to that at
ss_cold to fall from 4.70 dB to about 4.48 dB. Three attempts at a pair whose gain follows the
device corner less (more gm per unit of degeneration):
- pair units 60/0.45 um, degeneration 78 um, boost capacitor 21 um: 60.08 dBOhm at ss_cold,
  60.49 at ff_cold, 64.54 at ff_hot and 3.6 V (ratio 4.46 dB), 0.78 dB of chain peaking at
  ss_hot. The offset at ff_hot and 3.6 V reads 12.84 mV (sigma 2.45 mV on the 50 seeds): the
  kit's per-instance length error weighs three times as much at 0.45 um.
- pair units 80/0.8 um, degeneration 80 or 90 um: the post-amplifier's spread falls to 1.9 % and
  the offset's sigma to 0.98 mV, but the bandwidth at ss_hot falls to 216 and 239 MHz, and 90 um
  leaves 58.72 dBOhm at ss_cold.
- pair units 60/0.6 um, degeneration 74 um, boost capacitor 22 um: 60.15 dBOhm at ss_cold, 277
  MHz and 0.41 dB at ss_hot, but 10.01 mV of offset at ff_hot and 3.6 V; 50/0.6 um with 72 um
  and 23 um gives 60.19 dBOhm and 10.26 mV.
Every run was `signoff sim` of the ac and offset benches with the post-amplifier's sizes set
from a scratch copy of the cells. None meets both rows, since the followers' 2.7 % stays and any
more gain at ff_hot adds to the offset's mean there. The 40/0.8 um pair with its 979 Ohm is kept,
and the row stands in signoff/pending at ss_cold with its best figure. A follower whose gain does
not follow its output level (its body on its source, in an isolated p-well, not tried here)
or a trimmed reference would remove the conflict.

A first fix, once the macro was compacted (below), since replaced by the threshold branch
("Chain gain falling with temperature", the last section): the degeneration segments from 34.33 to 32.3 um
(979 to about 923 Ohm) and the boost capacitor from 23.3 to 24.2 um, which restores the lift
that the lower degeneration moves up in frequency. Runs with every block extracted, `signoff sim
signoff/autia.toml ac|offset`: 60.15 dBOhm at ss_cold, 265.8 MHz and 0.80 dB of chain peaking at
ss_hot; offset 9.36 mV at ff_hot and 9.67 mV at ff_hot, 3.6 V; `signoff run
signoff/autia_rx.toml`: the flat macro 260.1 MHz at ss_hot. A sweep at ss_cold and ss_hot with
the boost capacitor unchanged gave 59.94, 60.03, 60.12 and 60.21 dBOhm at 33.5, 33, 32.5 and 32 um,
with 266, 263, 260 and 258 MHz at ss_hot. Each 0.1 dB of gain adds about 0.09 mV to the offset at
ff_hot, 3.6 V, so 32.3 um leaves 0.15 dB on the transimpedance row and 0.33 mV on the offset row.
At the five corners that step read 64.05, 66.95, 60.15, 60.70 and 64.65 dBOhm (tt, ss_hot,
ss_cold, ff_cold, ff_hot), so the ratio of ff_hot to ss_cold stayed at about 4.5 dB at 3.0 V (the
ac bench was not run at ff_hot, 3.6 V), and the offset 8.73, 8.30, 8.56, 9.36 and 9.67 mV at
ss_hot, ss_cold, ff_cold, ff_hot and ff_hot with 3.6 V. It met the locked rows but missed the
60.3 dBOhm and 9.5 mV aims.

## Chain peaking over 1 dB at ss_hot (autia_post)
The chain's transimpedance peaked by 1.20 dB at ss_hot (ac bench, new figure peaking_db) against
the project row's 1 dB: the boost capacitor's zero (24.6 um square, 908 fF) lifted the top of the
band more than the core's output pole took away where Rd is highest. Sweeping its side at ss_hot
gave 0.84 dB at 23.5 um, 0.68 dB at 23 um and 0.54 dB at 22.5 um, with 284, 280 and 276 MHz. Fix:
23 um (797 fF), which keeps 0.3 dB of margin for the drawn blocks' wiring.

## Sinks 38 mV above saturation at ff_hot (autia_core)
The new sink_margin_v figure (replicas of the common-gate and reference sinks on the receiver's
ibc, in benches/sink_probe.inc) read 37.6 mV at ff_hot against the project row's 0.1 V, although
the cell said saturated: iin sits lowest there and the PTAT drop on Rs is largest. Widening the
mirror unit lowers its saturation voltage without touching the degeneration that holds the
offset. At ff_hot on the schematic the margin read 74 mV at 9/2 um, 95 mV at 12/2 um, 105 mV at
14/2 um and 113 mV at 16/2 um. Fix: every mirror unit 16/2 um (W/L 8), drawn by the same script.
The offset at ff_hot and 3.6 V then read 9.65 mV against 9.56 mV before, and input resistance at
ss_hot 56.5 Ohm (`signoff sim signoff/autia.toml offset|zin --corner ...` with the core
extracted and the other blocks as schematics).

## Follower sinks drawn 9 um wide (layout/autia_sf.tcl)
LVS reported the follower sinks as W = 72 um against 76 um. The netlist's sizes reach Tcl as
integer strings, so 19 / 2 gave 9 um fingers. Fix: finger widths are computed in floating point.

## Substrate rings over the end dummies (layout/autia_sf.tcl, layout/autia_post.tcl)
DRC found pSD, contact and metal1 faults at the ends of the sink and tail rows: the row procedure
copied from the core put its ring 2 um from each end device's centre, which cuts into a dummy 4 or
8 um long. Fix: each ring clears its end devices by their own length plus 1 to 1.5 um, and the
post-amplifier's rows share one left ring edge.

## Resistor arrays spaced without their dummy bars (layout/autia_post.tcl)
Rsil.b, pSD.m and Rsil.d faults: the bottom row's arrays were spaced from their first active
bars, and the load ring measured from the last active bar's centre. Fix: arrays are spaced from
dummy bar to dummy bar, and the ring clears the outer bar's edge by 2.5 um.

## Segmented post-amplifier loads moved the bandwidth (autia_post)
Cutting the bent load bars into nine straight segments raised the chain's bandwidth by 8.7 MHz at
tt and 7.3 MHz at ss_hot (`signoff sim signoff/autia.toml ac`, before and after on copies of the
cells). The kit's rsil model puts half of a bar's body capacitance on each terminal, and nine
segments spread it along the chain, so outp sees less of it; about 1.9 MHz is the wire loads that
went. The chain is what is drawn, so it was kept; transimpedance and common mode did not move.

## Bias buses short of the last column, and the n-well enclosure (layout/autia_bias.tcl)
LVS left one drain column of the start-up detector floating, with a lone via (M3.d): the core's
row procedure ends its buses 1.5 um inside the row, which assumes dummies at both ends. Fix: buses
and rails run to 0.8 um inside the ring. NW.e1: the n-well enclosed the ntap ring by 0.6 um
against 0.62 um; it now encloses it by 1 um. M1.d: the 0.3 um pull-up's contact stripes were
under metal1's minimum area, and growing them upwards broke M1.b to the kick's gate strip; they
grow downwards only.

## pgate shorted to vss after compacting the bias (layout/autia_bias.tcl)
After the ring ties were moved to metal3, the resistor ring's vss tie at 0.4 um overlapped the
first channel track (pgate at 0.5 um). LVS found the short. Fix: the channel starts at 1.6 um.

## Power printed by a bias that never started (autia/post.py)
With the start-up fault planted, the startup bench printed 4.38 mW from a dead core, and the
power row counted it as met, although the row says that no figure is given unless the bias lies
within its window. Fix: power_mw is printed only when the slow ramp's steady bias lies within 0.75
to 1.35 times its design value; tests/test_post.py::test_startup_never_starts holds both cases.

## Macro's supply tracks overlapping (layout/autia_rx.tcl)
The first macro failed LVS with vdd shorted to vss: its channel tracks were placed at a fixed
pitch, and the 3 um supply tracks overlapped. Fix: each track is placed a fixed gap clear of the
one below, whatever its width.

## Macro's wired chain under 250 MHz at ss_hot (layout/autia_rx.tcl, autia_post)
The macro extracted flat read 232 MHz at ss_hot against the project row's 250 MHz, where the
drawn leaves alone read 268 MHz: the nets between the blocks added 20 to 35 fF to the core's
outputs (vos, vor) and to the post-amplifier's (pop, pon). Four arrangements, each run with
`signoff run signoff/autia_rx.toml`:
- blocks in a row with their bottoms aligned, 1.2 um tracks at 2.5 um pitch: 232 MHz;
- the core mirrored, so its output spines stand beside the post-amplifier's inputs, 0.8 um
  tracks 2 um apart: 241 MHz;
- tops aligned under the channel and a quiet bias track between the halves of each pair:
  248 MHz (vss between iin and vos instead: 247 MHz);
- the followers turned over above the channel, their spines beside the post-amplifier's
  outputs: 249.6 MHz.
Most of the rest is inside the blocks (the post-amplifier's inputs carry 53 fF, the followers'
75 fF). Fix: the last arrangement, and the boost capacitor from 23 to 23.3 um, which gives 252 MHz
and 0.81 dB of chain peaking at ss_hot against the 1 dB row (23.6 um: 253 MHz but 0.90 dB). Both
margins are thin; a post-amplifier whose inputs and source tracks are shorter would widen them.
The compacted floorplan (501.7 x 349.0 um, 0.175 mm2) faces the core's port spines across the
post-amplifier's capacitor strip, runs vos under that capacitor and vor over it, stands the
followers on the post-amplifier with pop and pon straight up, and puts the bias on the core. With
the 979 Ohm degeneration it read 264.5 MHz at ss_hot (`signoff run signoff/autia_rx.toml`); vos
and vor carry about 9.5 and 7.3 fF of wiring, from about 23 fF each (the flat extraction's capacitors less the blocks' own). Running both wires over the
capacitor gave 262.5 to 263.6 MHz, and the capacitor strips side by side 262.3 MHz in 0.186 mm2.
The bias cell's threshold branch (the last section) then took the macro to 517.6 x 359.2 um
(0.186 mm2), over the 0.18 mm2 aim, since the bias is the tallest block on its side; the
placement was not changed for it.

## Chain gain falling with temperature (autia_bias, autia_post)
The transimpedance at ss_cold and the offset at the hot corners were held apart by the chain's own
drift: Zt follows Rd (rsil, +3100 ppm/K), and the post-amplifier's gain rose a further 5 % from
cold to hot because its strong-inversion gm on a VT/R bias falls more slowly than rsil rises. The
post-amplifier's tail current is now set by a branch of its own in the bias, the Vgs of a
weak-inversion NMOS across an rsil, which falls with temperature and is largest at ss devices.
Every figure below is from `signoff sim` on a scratch copy of signoff/autia.toml with autia_bias
and autia_post as schematics and the core and followers extracted: the ac bench at the five
corners and at ff_hot with 3.6 V, the offset bench on its 50 fixed seeds. The baseline is the
unchanged design run in the same way, so it differs from the extracted receiver (59.79 dBOhm at
ss_cold in both, but 9.82 against 9.36 mV of offset at ff_hot, 3.6 V). The flat macro's
bandwidth was not run for these attempts.

| figure | baseline | attempt 1 | attempt 2 |
|---|---|---|---|
| Zt at tt (dBOhm) | 63.67 | 63.89 | 64.05 |
| Zt at ss_hot | 66.56 | 66.28 | 66.68 |
| Zt at ss_cold | 59.79 | 60.45 | 60.42 |
| Zt at ff_cold | 60.33 | 60.88 | 60.94 |
| Zt at ff_hot | 64.27 | 63.50 | 64.22 |
| Zt at ff_hot, 3.6 V | 64.49 | 63.69 | 64.43 |
| Zt ratio, ff_hot 3.6 V over ss_cold (dB) | 4.70 | 3.24 | 4.01 |
| offset at ss_hot (mV) | 8.96 | 7.56 | 8.81 |
| offset at ss_cold | 8.41 | 8.42 | 8.83 |
| offset at ff_cold | 8.76 | 8.56 | 9.04 |
| offset at ff_hot | 9.46 | 7.90 | 8.84 |
| offset at ff_hot, 3.6 V | 9.82 | 8.15 | 9.16 |
| bandwidth at ss_hot (MHz) | 283.2 | 255.4 | 278.6 |
| chain peaking at ss_hot (dB) | 0.87 | 0.50 | 0.76 |
| output common mode at ss_cold (V) | 1.32 | 1.13 | 1.05 |

- Attempt 1. ibp from the new branch less one core current (20 uA at tt, 38 uA at ss_cold, 11 uA
  at both hot corners), the degeneration cut from 979 to about 940 Ohm. Every aim was met except
  the bandwidth at ss_hot, 255 MHz against 275. At high frequency the boost capacitor leaves the
  post-amplifier a gain of gm Rl, so the lower gm at the hot corners took the lift away. A larger
  boost capacitor buys it back only with too much peaking at ss_hot (25.5 um: 268 MHz and 1.10 dB,
  27 um: 275 MHz and 1.54 dB).
- Attempt 2, kept. ibp is Vgs / R alone, 26 uA at tt, so that ss_hot keeps its 17 uA and its
  bandwidth. The degeneration is 959 Ohm (segments 33.6 um). The ratio falls to 4.01 dB and every
  aim is met. The start-up bench at ss_cold and ss_hot (`signoff sim ... startup --corner
  ss_cold,ss_hot`) starts within 0.58 us, and the supply current, which carries the new branch
  and the tails, settles within 2 % of the same value after every one of the three starts (within
  1.43 us of the end of the ramp at ss_hot). Power at tt is 12.71 mW against 11.55 mW before
  (`signoff sim ... startup --corner tt`), 5.3 mW under the 18 mW row.

The hot and cold tail currents are bounded from both sides. Below about 17 uA of ibp at ss_hot
the bandwidth is lost, and above about 45 uA at ss_cold the loads' drop takes the output common
mode under 1 V there (1.05 V in attempt 2). Between them the ss_cold to ss_hot ratio of ibp is
2.6, which is what attempt 2 uses. Because the hot corners now draw less tail current, their
output common mode rises: 1.87 V at ff_hot, 3.6 V, against 1.79 V before.

Attempt 2 was then drawn (layout/autia_bias.tcl: the threshold NMOS and its follower in a row of
their own, the 33-segment rsil array with a dummy bar at both ends, the ibp tops between the
threshold mirror's in the cascode row). With every block extracted, `signoff run
signoff/autia.toml` gives 60.42 dBOhm at ss_cold, 66.68 at ss_hot and 64.43 at ff_hot, 3.6 V (the
ratio 4.01 dB), an offset of 8.41, 8.48, 8.61, 8.70 and 8.97 mV at ss_hot, ss_cold, ff_cold,
ff_hot and ff_hot with 3.6 V, 266 MHz and 0.71 dB of chain peaking at ss_hot, and 12.71 mW at
tt. The flat macro reads 260 MHz at ss_hot (`signoff run signoff/autia_rx.toml`). Its cost is
the output common mode at ss_cold (1.05 V against 1.0 V) and THD there (-50.6 dBc against
-59.5 dBc before), both from the tails' largest current.

## Modes: the plan's first design, before it was built (README, Modes)

A reading of the modes' design, with only the specification, the design section and the cells,
found ten faults (N1 to N10 in doc/design_review.rst) before any cell was drawn. The ones that
would have failed rows: a single drain header shared by both followers leaves a path from the
outn park backwards through follower N and forwards through follower P to the outp park (422 uA
at tt in its own run), the loop's sink held at the 20 uA point in fixed mode doubles the
decision level, a switch in the reference sink's drain eats its 13 mV above the 0.1 V margin, and
an unratioed vddl detector declares vddl present before a latch can be written. The design was
corrected before the cells were built: a header for each follower, the loop's sink gate at vss
while adapt is low, a gate switch on the reference sink, the detector resetting the latches, no
header on Rd, and every bias line pulled to vss in power-down.

## PMOS switches of 0.4 um in the bias and follower scripts (layout/autia_bias.tcl, autia_sf.tcl)

The first power-down PMOS had the kit's shortest length, 0.4 um. Both scripts draw a gate stub or
pad l - 0.22 um wide, so those gates got 0.18 um of Metal2 against the 0.2 um minimum (M2.a), and
in the followers' script the gate vias did not form, so LVS found the headers' gates open. Fix:
the PMOS switches are 0.45 um (headers) and 0.5 um (the bias's pull-ups), as the NMOS are.

## ibd's cascode in the bias's cascode row (layout/autia_bias.tcl)

The new ibd output first put its cascode in the cascode row, which then carried 17 buses across a
10 um finger: 0.52 um apart, so a via3 at one spine stood 0.17 um from the next track (M3.b, 0.21
um). Fix: ibd's cascode stands in the top row, with its gate on a pcascode rail of its own along
that row's lower side, and the cascode row keeps its 15 buses.

## Rb headers lowered iin and din (autia_core)

The PMOS headers at Rb's vdd ends (67 Ohm at tt, 104 Ohm at ss_hot) lowered gs and iin by about
Ron I / (1 + gm2 Rb), and the sink margin at ff_hot fell from 0.1130 to 0.1105 V on the schematic.
Fix: each Rb segment is 1 um shorter (67 Ohm for the chain at tt), and the margin is 0.1131 V.

## Shunt row drawn above the mirror (layout/autia_core.tcl)

The iin and din shunts and the gate pull-downs were first drawn above the mirror, which lengthened
the gs and gd spines by about 60 um: gs's wiring rose from 34.9 to 47.9 fF and the extracted
booster peaking at ss_hot from 0.589 to 0.673 dB. Fix: the row stands just below the booster row,
inside gs's own spine span (43.3 fF, 0.647 dB).

## core_off bench with dangling nets (benches/core_off.sp)

The core's power-down bench left dref, vos and vor unconnected, which tests/test_benches.py
refuses. Fix: 0.3 pF for the post-amplifier's gates on vos and vor and a 0 A source on dref.

## Preset window closed by the bias's start-up surge (autia_dl)

When en rises, the bias's ibd overshoots to about 16 times its value for some 50 ns (195 uA at
ff_cold). The window's delay was charged by a copy from the PMOS mirror, so the surge cut the
window from 1.4 to 0.3 us at tt and the preset was read while ibd was still 10 % high (30 uA).
A long PMOS limiter in series with the copy clipped the surge, but it also limited near the
delay's trip at ss_cold once that trip moved to mid-supply, so it was dropped. Fix: the nominal
window (1.7 to 2.5 us extracted) is long enough that the surge still leaves 0.9 to 1.5 us, which
ends after ibd has settled; the en-rising case reads the preset after it.

## Preset window too long, and too short to charge Cint at ss_hot (autia_dl)

The delay's inverter first tripped a PMOS threshold below vdd, and the window spread 1.8 times
over the corners, then grew by 40 % when extracted (about 0.1 pF of wiring on delay): 2.2 to
4.0 us. Fix: the inverter trips near mid-supply, Cdelay is 4 um by 6 um, and the window is 1.7 to
2.5 us. The shorter window then closed at ss_hot before the 4 uA of feed and lift had charged Cint
to the preset (10.7 uA instead of 17). Fix: 8 feed units into 11 replica fingers, 4.4 uA.

## Sense pair fighting the preset (autia_dl)

With the pair's output on Cint during the window, its mirror took 2 us to charge the loads' 1.1 pF
from half the tail, and the pair pushed up to 0.55 uA into the preset's 3.9 uA meanwhile. Parking
the output on the mirror's diode fixed that, but the two switches overlapped on the window's slow
edge, so the mirror's charge moved Vint by 9 mV (sink +2.7 uA at ff_cold). Fix: windowb comes
from an inverter that trips near 1 V, so the output switch closes only after the park switch opens.

## Replica pulling Vint down at the window's end (autia_dl)

The NMOS header in the preset feed and the preset switch opened at one gate voltage, and when the
feed stopped first the diode-connected replica discharged Cint by 4 mV (sink -1 uA). Fix: the
header is a PMOS on windowb, which opens only after the preset switch.

## Operating point lost at 200 uA in adaptive mode (autia_dl)

The first window's delay node was charged up to vdd by a 0.2 uA copy. Gmin and source stepping
pull such a node down, so they opened the window, which disconnects the pair from Cint, and the
operating points of the 200 uA cases failed at ff_cold ("timestep too small" at the bias's ngate).
Fix: the delay is precharged to vdd with adapt low and discharged by an NMOS copy, so its steady
state in adaptive mode is vss, where gmin stepping pulls it as well; every operating point then
converges without a fallback.

## Delay node latched against its precharge (autia_dl)

An NMOS on delayb, added to take delay the last threshold down to vss (the inverter drew 4 uA at
ff_hot otherwise), latched with the precharge PMOS while adapt was low, so no window ever opened.
The first hold, 0.45 um long, also snapped the edge faster than the timestep at ss_cold. Fix: the
hold is enabled by adapt and is 4 um long.

## vddl shorted to vss by the inverters' ring ties (layout/autia_ctrl.tcl)

The first control layout failed LVS with vddl and vss shorted. The thin-oxide inverters' NMOS ring
(vss) and PMOS ring (vddl) were both tied at their lower left corner, and the PMOS ring sits
0.25 um lower for its wider device, so the two metal3 tracks to the spines overlapped by 0.15 um.
Fix: the PMOS ring is tied at its upper corner.

## Long PMOS stripes under the metal1 minimum area (layout/autia_ctrl.tcl)

The drain and source stripes of the 0.3 um wide long PMOS were 0.063 um2 against 0.09 um2 (M1.d,
28 stripes). Fix: each stripe is grown 0.3 um outward from its end, where its metal2 leaves.

## Generator's vias on narrow devices (layout/autia_ctrl.tcl)

Below 0.8 um of W the kit's generator places the drain and source via pads 0.175 to 0.19 um from
its top gate via pad on metal2 (M2.b, 0.21 um), which the 0.5 um inverter NMOS and hysteresis
switch showed. Fix: the rows' narrow devices are generated without those vias and get their own
below the diffusion, on grown metal1.

## Layout rows behind the cell (layout/autia_ctrl.tcl)

The first layout had four detector NMOS where the cell had six, and lacked the two PMOS that pull
en_qb and auto_qb to vdd during the reset (LVS: 24 PMOS against 26). Fix: the rows list every
device of the cell.

## Detector's falling trip below the write level once extracted (autia_ctrl)

The schematic put the falling trip 65 to 84 mV above the vddl that writes a latch, but the
extracted cell missed it by 4 to 44 mV at every corner but ff_cold. The sense node carried 36 fF
of wiring, which the 0.1 uA pull-up took about 0.6 us to charge to the inverter's threshold, so
on a 0.12 V/us vddl drop the trip lagged by some 75 mV. Fix: a pull-up of four units (0.2 uA) with
a hysteresis of two, the present inverter skewed low, and the sense spine nearest the rows with
its devices at the rows' ends (25 fF). The extracted margin is now 76 to 118 mV, at least 83 mV
over 20 mismatch samples at tt.

## Solver stalled on an output gate's inner node (autia_ctrl)

With a charge tolerance of 0.1 fC, the extracted bench stopped with a too small timestep on the
inner node of the on gate's NMOS stack at the detector's trip (ff_cold, and one mismatch sample at
tt). The node floats while both NMOS are off and holds far less than 0.1 fC. Fix: the latch's
NMOS at vss and present's at the output, so that the node stays at vss until the reset, and a
charge tolerance of 1 fC, which still keeps the steps on the detector's nodes.

## Receiver's operating point lost with the control in it (benches/*.sp)

Once autia_ctrl was in the receiver, the operating point of the locked benches failed at some
corners (ac at tt, macro_ac at tt and ff_cold, powerdown at tt): dynamic and true gmin stepping
and source stepping all failed, and the transient fallback ended in NaN from the PSP models. The
control alone and the receiver with ideal control levels both converge. With a large gmin the
latches' nodes, pulled by 0.75 uA, sit near 0 V, so the receiver stays off until gmin is small and
then has to switch on within one step. Tried and dropped: nodesets on the latch and output nodes,
a 1 fC charge tolerance, itl1 and gmin step options, static level shifters, and 10 um instead of
40 um latch PMOS (each still failed in the 40 uA power-down entry case at tt). 0.5/2 um latch
PMOS converged but would raise the write level above the detector's trip. Fix: every receiver
bench sets the latches' nodes with .ic to the state that its en and auto write, for the operating
point only; the transient then starts from that state, which the latches hold. With it the ac
bench at tt converges by dynamic gmin stepping on the extracted receiver (Zt 63.995 dBOhm, 335.4
MHz, `signoff sim signoff/autia.toml ac --corner tt`).

## Larger loop over iin's column (layout/autia_rx.tcl)

The loop grew to 266 x 203 um with its preset, and placed with its sense taps in the followers'
output columns its capacitor stood over iin's column and over the mode lines' columns, 0.3 um
into the bias's outline. Fix: the loop stands right of the five mode columns with its own outp and
outn joined to the followers' by a metal5 jog in the band below it, and ibd goes through the
bands like the mode lines; the script stops if any of the loop's columns into the band meets
another.

## Operating point before the small-signal analyses still lost at ff_cold (benches/ac.sp)

The latches' .ic holds only for the transient's operating point. The ac, zin, noise and macro_ac
benches compute a second operating point for the small-signal analysis, which starts again from
gmin stepping, and at ff_cold on the extracted receiver it fails (dynamic and true gmin stepping,
source stepping and the transient fallback; `signoff sim signoff/autia.toml ac --corner ff_cold`,
trouble at sink_gate), so the locked rows of the ac bench get no value at ff_cold. The same bench
converges at tt, ss_hot, ss_cold and ff_hot (Zt 63.99, 66.61, 60.38 and 64.16 dBOhm, bandwidth
335.4, 257.7, 430.2 and 281.3 MHz, CI run), and the 0.75 pF case at ff_cold converges (441.97
MHz). The .ic does not carry every transient either: in the same CI run the operating point also
failed for noise at tt and ff_cold, zin at ff_cold, thd at tt and five of the offset bench's
mismatch samples (tt 29 and 33, ff_cold 28, 33 and 44). Nodesets on the latch and control output
nodes were tried and did not help, nor did taking on from the latches' strongly driven side (a
NOR of en_qb and absent, tried on the schematic in the 40 uA power-down entry case at tt without
the .ic). Fixed by the next note.

## Control's latches replaced by ratioed input stages (autia_ctrl)

Cause of the two notes above: each latch held one node up with 0.75 uA, and under the solver's
gmin steps that node stays near 0 V until gmin is small, so the receiver switches modes late in
the homotopy and the step fails. Any bistable stage with a weak side has this. Fix: en and auto
each drive a ratioed inverter, not a latch: a set path of eight 10/0.45 um NMOS against a 0.3/2 um
PMOS load (9 to 26 uA over the corners, drawn only while the input is high and vddl present), then
a skewed inverter. The node has one level for each input level, so there is no state to lose
without vddl, and the load holds it against gmin. With the schematic of this stage in the
extracted receiver, every run that had failed (ac, zin and noise at ff_cold, noise and thd at tt,
the five offset samples) and five that had needed the transient fallback converged by plain
Newton or dynamic gmin stepping, without any .ic; a 0.3/4 um load still failed noise at tt, and
0.3/10 and 0.3/40 um loads failed most of them. en's set path has an enable on present, so an en
left high by an unpowered MCU draws nothing; auto's has an enable on en_q, so auto high draws
nothing in power-down. The set path is 80 um wide to keep the detector's trip above the stage's
switching level (75 to 124 mV, extracted, five corners; 82 mV worst of 20 mismatch samples;
`signoff run signoff/autia_ctrl.toml`). The first cut failed ctrl_wrong_states at ss_hot and
ff_hot: an unskewed output inverter left en_q halfway while vddl was just below the switching
level; the output inverters are now skewed to switch near 0.8 V. The .ic lines on the control
left every receiver bench except vddl.sp, where they set the stages' start.

## Bias drew 13 uA for tens of us after power-down (autia_bias)

The receiver's power-down bench read 13.3 uA from vdd 2 us after en fell with 40 uA of light
(row powerdown_entry_current, 5 uA), and the vddl bench 10 uA decaying over 12 us: the bias's
steady power-down current is 0.19 uA. Splitting vdd by block put all of it in the bias. The
cascode bias's diode (ncascode) and the threshold device's gate (threshold_drain) keep their
charge in weak inversion once the mirror stops, so the pcascode sink and the threshold follower
go on conducting from vdd. Fix: both nodes are pulled to vss by 1/0.45 um NMOS on onb; 2 us after
en falls the bias then draws 5 nA, and the receiver 0.20 uA at tt (`signoff sim
signoff/autia.toml powerdown --corner tt`).

## Loop's sense resistors took 9 MHz off the receiver (autia_dl)

With the loop in the receiver the ac bench read 257.7 MHz at ss_hot against 266.7 MHz with the
loop's taps cut, and the flat macro 248.7 MHz against the 250 MHz row. The cost was the 21 kOhm
rsil chains on outp and outn: 24 bars of 0.5 x 64 um a side, whose own capacitance loads the
outputs. A 7 kOhm rsil chain (8 bars) was tried and read 253.2 MHz: the pair's 0.8 pF behind less
resistance damps the chain's peaking (0.63 to 0.39 dB). Fix: 21 kOhm of rppd on two 0.5 x 20.6
um bars a side; Magic writes rppd without its EXTBlock layer, so layout/extblock.py adds it after
Magic for every GDS. The ac bench then reads 262.5 MHz at ss_hot and the macro 253.0 MHz
(extracted, `signoff run signoff/autia_rx.toml`); the loop alone still signs off at five corners.

## Operating point lost in a few mismatch samples (benches/*.sp)

Once the control had no latch, the full run still lost the operating point in one fixed-mode
offset sample (ff_hot, sample 6), in the vddl bench at ff_cold and in some adaptive offset samples
at tt; ngspice named the vddl detector's hysteresis branch (x1.xctrl.hysteresis1), whose inner
nodes carry no current while vddl is present. itl1, gminsteps and srcsteps did not help. Fix: every
receiver bench gives the detector's nodes a .nodeset, a first guess only, at the levels that its
vddl sets (present and the branch at vdd, sense at 0 V with vddl up; the other way round with
vddl absent); ff_hot sample 6 then converges by plain Newton, and eight ff_hot samples run.

## vddl rising drew 5.1 uA at ff_cold (autia_ctrl)

With the operating point found, the receiver's vddl bench read 5.14 uA at ff_cold over the worst
0.5 us window while vddl rose after vdd, against the 5 uA row: the detector's output inverter
(2/0.45 um NMOS against a 0.3/2 um PMOS) conducted through while sense passed slowly through its
threshold. Fix: a 0.3/8 um PMOS; the control alone still signs off, its trip now 75 to 124 mV
above the input stages' switching level (`signoff run signoff/autia_ctrl.toml`).

## Operating point still lost in ff_cold offset samples (benches/*.sp)

On a clean clone, `.ci/run` lost the operating point of the fixed-mode offset bench in mismatch
samples 20, 26 and 33 at ff_cold (ngspice: trouble with node x1.xctrl.auto_q), and 173 of the
first 220 receiver runs needed ngspice's transient fallback, which took a run from about 15 s to
40 s or more. First guesses (.nodeset) of the control's logic nodes only moved the failures to
other samples (7, 13, 16, 17 of the same 50). On those decks every node of the receiver was NaN
after gmin and source stepping, which had run the detector's nodes out to tens of volts. Cause,
found by replacing parts of the extracted control in the failing decks: with an ideal control, or
with the detector alone ideal, every sample converged in the first Newton run; with the
detector's hysteresis switch removed all converged but three took the fallback; a stronger
detector output (three inverters) failed in seven of eight. The detector's gains and its
hysteresis loop around a node held by 0.2 uA are at the edge of what gmin stepping can follow,
while the circuit itself has one operating point in each state. Fix, in the benches and not in
the control: the control's logic nodes and the detector's are held at their levels by .ic while
the transient's operating point is solved, and released at its first time step, where the
control's own levels are the same (benches/start_fixed.inc and start_adaptive.inc; the mode
benches hold each instance at its state at t = 0). The eight failing ff_cold samples and four
failing adaptive samples at tt then converged by plain Newton in 14 to 19 s each; sample 7's
offset read -3.26171 mV against -3.26168 mV from a plain operating point. The run of 50 ff_cold
offset samples and 50 tt adaptive offset samples then took no fallback (`signoff sim
signoff/autia.toml offset --corner ff_cold --samples 50`, and offset_adaptive at tt).

## Dead start not dead at the release (benches/startup.sp)

The full run of the receiver's configuration at d03571b gave the start-up bench no figure at any
corner: "core current 10.01 uA at the release, not dead" (12.4 uA at ss_cold). The .ic that holds
the dead receiver's core gates off holds only while the operating point is solved by Newton;
the bench's operating point failed gmin and source stepping, and ngspice's transient fallback,
which ramps the supplies from 0 V, started the core before the release. Cause: the same control
nodes as in the offset samples, here with no hold. Fix: the dead receiver's control is held at
its levels like every other bench's (the ramped receivers start at 0 V and need none); the
operating point then converges by plain Newton at tt, ff_cold and ss_cold, with the core at
1e-12 A or less at the release and started within 2 us.

## Adaptive margin below 10 mV at 0 to 12 uA (autia_dl; open)

The swing sweep (`make adaptive-swing`, doc/adaptive_swing.md) decides 0 to 12 uA PRBS7 without
errors at tt and ff_cold, but with 7.5 and 3.4 mV of margin against the 10 mV of the adaptive
rows, which hold it at 0 to 24 uA (12.3 mV at ss_cold). Cause: the margin is half the swing
times the transimpedance less ISI, the loop's droop and the sense pair's offset; half of 12 uA
on the 1.05 kOhm differential transimpedance of ss_cold (60.4 dBOhm, the least of the corners)
is 6.3 mV before any loss, so 10 mV is out of reach at 0 to 12 uA there whatever the loop does
(ss_cold was not swept). Not fixed: the range's low end
stands in signoff/pending (adaptive_long_runs).

## Fault dl_sense_swap not caught (tests/faults/dl_sense_swap.patch; open)

With the loop's sense inputs swapped, the receiver's adaptive_small bench still decided every bit
at the five corners (margin 9.0 to 13.1 mV, 0 errors; full run at d03571b, faults stage), so the
fault, listed to fail adaptive_small_errors, is not caught. Cause: the bench starts from the
operating point at the pattern's mean, which is an equilibrium of the loop whatever its sign,
and its 1.23 us of data is short against the loop's 1.4 to 3.6 us time constant, so the swapped
loop has no time to run away. Not fixed: the fault stands in signoff/pending until a row starts
the loop away from the mean (an acquisition from darkness on the receiver).
