# autia

autia is a photocurrent receiver IP for a general-purpose microcontroller on IHP SG13G2. It takes a
1.5 pF photodiode on an MCU pin, 250 Mb/s NRZ from plastic optical fibre or an optical encoder, and
gives a differential voltage for the MCU's comparator. The input stage is a regulated cascode whose
booster makes the input look inductive, so it resonates with the photodiode capacitance instead of
being limited by it. A matched dummy half sinks a 20 uA reference current and sets the decision level
mid-eye. All devices are sg13_hv on the 3.3 V I/O supply (3.0 to 3.6 V), -40 to 105 C.

```
                    autia_rx                 (every block drawn; the macro is layout/autia_rx.tcl)
   iin  --+--> autia_core: signal RGC (CG + booster, Rd, Rb) ----- vos --> inn  autia_post       autia_sf
  (pin)   |               dummy RGC + 50 Ohm / 1.5 pF copy ------ vor --> inp  degenerated  --> source    --> outp
          |               NMOS mirror: CG sinks, 20 uA ref sink               cascoded NMOS     followers --> outn
          |                     ^ ibc                                          pair, rsil loads   (200 fF each)
          |  autia_bias: constant-gm core (weak inversion, rsil), start-up, cascoded PMOS outputs,
          |              threshold branch (Vgs / rsil) for the post-amplifier's tails
          |                     ibc -> core    ibp -> post    ibf -> followers
```

outp - outn = +Zt (Ipd - 20 uA), positive for a one.

The transimpedance follows the core's rsil load Rd, which rises by 3100 ppm/K, while the offset's
mean is the reference current's error times that transimpedance. The post-amplifier's tail
current is therefore set by a branch of its own, the gate-source voltage of a weak-inversion
NMOS across an rsil, which falls with temperature. Its gm then falls faster than its rsil
degeneration rises, so the chain's gain drifts less over temperature than Rd alone, and the
transimpedance at the cold corners and the offset at the hot ones are no longer held against each
other by the whole of rsil's temperature coefficient. The branch runs from the core's mirror, so
it needs no start-up of its own and stops with the core.

## Results

Every figure below comes from one run of `signoff run signoff/autia.toml` at the five corners of the
specification, with all four blocks (autia_bias, autia_core, autia_post, autia_sf) extracted from
their layouts (capacitance only), run by `.ci/run` on a clean clone of commit 381859c (exit 0 in 16 min 4 s on 8 cores, every configuration SIGNOFF PASS). The
sign-off's own table labels every row of this kind-models configuration "configured"; the
netlists it simulated are the extracted ones, as each run's cells.spice says. The model rows come
from the Verilog-A model fitted at each corner on those netlists. The wiring between the blocks
is simulated only in the macro's own configuration (below). The datasheet, doc/datasheet.md,
gives minimum, typical and maximum of every row from the same run (its run folder copied to
build/signoff/autia, then `make datasheet`), with its curves, the decision threshold and the
input pin's DC level at every corner.

| figure | limit | tt | worst corner |
|---|---|---|---|
| transimpedance at 10 MHz | >= 60 dBOhm | 64.05 dBOhm | 60.42 dBOhm (ss_cold) |
| -3 dB bandwidth | >= 250 MHz (stretch 350) | 349 MHz | 266 MHz (ss_hot) |
| booster peaking, worse half | <= 3 dB | 0.29 dB | 0.59 dB (ss_hot) |
| input resistance at 10 MHz | <= 60 Ohm | 38.1 Ohm | 56.5 Ohm (ss_hot) |
| largest input phase below resonance | >= 1 deg | 38 deg | 35 deg (ss_cold) |
| input noise, 1 to 400 MHz | <= 0.5 uA rms | 0.21 uA | 0.22 uA (ss_cold) |
| eye margin, PRBS7 250 Mb/s | >= 10 mV | 31.3 mV | 15.5 mV (ss_cold) |
| bit errors, 381 bits | 0 | 0 | 0 |
| THD, 100 uA pp on 60 uA, 10 MHz | <= -30 dBc (stretch -40) | -60.5 dBc | -50.6 dBc (ss_cold) |
| offset, \|mean\| + 3 sigma, 50 samples | <= 10 mV | 3.6 mV | 8.97 mV (ff_hot, 3.6 V) |
| power at 3.3 V, 27 C | <= 18 mW | 12.71 mW | |
| bias start-up, worst of three starts | <= 10 us | 0.49 us | 0.61 us (ss_hot) |
| output common mode | 1.0 to 2.0 V | 1.48 V | 1.05 V (ss_cold), 1.73 V (ff_cold) |
| chain peaking above 10 MHz | <= 1 dB | 0.38 dB | 0.71 dB (ss_hot) |
| sinks above saturation | >= 0.1 V | 0.33 V | 0.113 V (ff_hot) |
| model bandwidth against the transistors' | <= 10 % | 0.68 % | 0.81 % (ss_cold) |
| model's own bandwidth | >= 250 MHz | 351 MHz | 267 MHz (ss_hot) |
| macro extracted flat, bandwidth | >= 250 MHz | 341 MHz | 260 MHz (ss_hot) |

The offset is 8.41 mV at ss_hot, 8.48 mV at ss_cold, 8.61 mV at ff_cold and 8.70 mV at ff_hot on
the fixed seeds. With 0.75 pF of the 1.5 pF on the pin itself (the MCU's pad and ESD), undamped by
the photodiode's 50 Ohm, the booster peaks by at most 1.46 dB, the bandwidth stays at or above
272 MHz and every bit is right at every corner. Each block's own configuration
(signoff/autia_core.toml, autia_bias.toml, autia_post.toml, autia_sf.toml) passes DRC, LVS and
its row on that block alone, and signoff/autia_rx.toml passes DRC, LVS and the LEF check of the
macro and holds its flat extraction's bandwidth, the wiring between the blocks included.

The bias starts from the dead state (supply present, the core's gates held off and then released)
as well as from 1 us and 100 us supply ramps. Every bench refuses to print a figure unless the
bias core current lies within 0.75 to 1.35 times its 10 uA design value. ngspice's devices are
silent in transient, so the eye margin holds no random noise; the input noise is a separate
.noise figure.

The model carries what is too long for the sign-off (`make model-records`, doc/model_records.md,
with the model fitted at tt and at ff_cold on the final cells, every block extracted). With its
input noise added as a seeded current, 12700 bits of PRBS7 and 32767 of PRBS15 are all decided
right, with margins of 30.3 mV at tt and 15.9 mV at ff_cold. THD at 10 MHz stays below -30 dBc
up to 698 uA peak to peak at tt, the top of the sweep below the largest photocurrent that the
input stage takes (708 uA, where its incremental transimpedance has halved), and reaches it at
664 uA at ff_cold. That gives a dynamic range of at least 61.4 dB at tt and 61.1 dB at ff_cold
over the input noise. The transistors' THD at 100 and 200 uA peak to peak is nearly flat (-60.6
and -61.2 dBc at tt), which a cubic cannot follow, so the fitted model is 7 dB off at both
points and its THD near the top of the range is only an estimate.

### Margins and open points

- Transimpedance and offset. The threshold branch moves the ratio of the transimpedance at
  ff_hot, 3.6 V to that at ss_cold from 4.70 to 4.01 dB (64.43 dBOhm from `signoff sim signoff/autia.toml ac --corner ff_hot
  --at vdd=3.6`, against 60.42), so both rows
  now have margin: 0.42 dB at ss_cold and at least 1.03 mV of offset at every corner.
  On 200 other seeds (`make offset-population`, doc/offset_population.md) the offset reads
  8.33 mV at ss_hot and 9.10 mV at ff_hot, 3.6 V, below 10 mV; about 6 mV of it is the mean, the
  20 uA reference current's error times the transimpedance.
- Thin margins. The output common mode is 1.05 V at ss_cold against 1.0 V, where the threshold
  branch gives the tails the most current (about 1.2 mA a side) and the loads drop the most. The
  sinks stand 0.113 V above saturation at ff_hot against 0.1 V. THD at ss_cold is -50.6 dBc,
  down from -59.5 dBc with the VT/R tails, for the same reason as the common mode.
- The stretch bandwidth is missed at ss_hot (266 MHz against 350), at ff_hot and just at tt
  (349 MHz): the drawn post-amplifier and followers load their nodes with the devices' own
  extracted capacitance.
- Corner crossings (`make crossings`, doc/crossings.md, on the final cells), with every block
  extracted: every figure is met at the 14 crossings. The least margins there are 255 MHz of
  bandwidth (ff devices, wcs passives, 105 C, 3.0 V, where the threshold branch gives the tails
  the least current), 1.93 V of output common mode (the same at 3.6 V), 0.78 dB of chain peaking
  (ss, wcs, 105 C, 3.6 V), 0.113 V above saturation and 9.13 mV of offset (ss devices, bcs
  passives, 105 C, 3.6 V). The transimpedance is least at the locked ss_cold corner's case.

## Modes

The receiver has two modes besides the one of the specification. An enable from the MCU's 1.2 V
core domain powers it down, and an adaptive decision level follows the mean photocurrent of
DC-balanced data, so that links from 0 to 24 uA up to 0 to 400 uA are decided right and the 20 uA
reference's error leaves the offset. Fixed mode (en high, auto low) is the receiver above, and
every row of the specification is judged in it.

| port | domain | meaning |
|---|---|---|
| vddl | 1.08 to 1.32 V | the MCU's core supply, used by the control inputs only |
| en | vddl | high: receiver on; low: power-down |
| auto | vddl | high: adaptive decision level; low: the fixed 20 uA reference |

| en | auto | mode | outp - outn |
|---|---|---|---|
| low | any | power-down, every vdd path open | outp at vss, outn at vdd: a steady zero |
| high | low | fixed: 20 uA reference sink on the dummy | +Zt (Ipd - 20 uA) |
| high | high | adaptive: the loop's sink on the dummy | +Zt (Ipd - mean Ipd) |
| vddl absent or below about 0.7 V | any | forced power-down and fixed, whatever en and auto hold | as power-down |

### Control (autia_ctrl)

Ports vdd vss vddl en auto on onb adapt fixed, every output in the vdd domain. en and auto each
drive a ratioed sg13_hv input stage: a set path of eight 10/0.45 um NMOS against a 0.3/2 um PMOS
load, then an inverter skewed to switch near 0.8 V. The plan drew a cross-coupled latch behind
sg13_lv inverters here; its 0.75 uA side held the receiver's operating point near 0 V through the
solver's gmin steps and lost it in a dozen runs (doc/failures.md), and a latch keeps a state
without vddl that a ratioed stage cannot have. The stages draw their load's 9 to 26 uA only while
their input is high and the receiver on: en's set path has an enable on vddl-present, auto's an
enable on en, so power-down draws nothing whatever en and auto do. A vddl-present detector in the
vdd domain (six sg13_hv NMOS in series gated by vddl against a long PMOS pull-up of about 0.2 uA,
with hysteresis) opens en's set path and gates the outputs: on = en AND vddl present, adapt = auto
AND on, onb and fixed their complements. Its NMOS are at the set paths' L and run at twelve times
a set path's current density where that stage switches, so the detector's trip lies 75 to 124 mV
above the vddl that switches an input stage (extracted, five corners, `signoff run
signoff/autia_ctrl.toml`): a slow vddl ramp or a brown-out never leaves the receiver on a half-read
en. The gates are static CMOS, so in power-down the control draws only the detector's 0.2 uA.

### Power-down

With on low:

- autia_bias: pgate is pulled to vdd and ngate to vss, and the start-up's kick path is opened by a
  third NMOS in series with its two. Clamping the start-up's sense node low instead would spend
  the whole budget in its always-on 1 uA pull-up. The threshold branch stops with the core, and
  every output line (ibc, ibp, ibf, ibd) is pulled to vss by a small NMOS, because the large
  mirror gates would otherwise discharge through their diodes in weak inversion for tens of us.
- autia_core: iin and din are shorted to vss through NMOS switches of about 100 Ohm, so the
  photodiode sits at zero bias and its current, dark or lit, returns through vss and never reaches
  a supply (400 uA gives 40 mV on the pin). The common-gate gates are pulled to vss, and Rb is
  cut at its vdd end by a PMOS header, where a switch's resistance adds to kilohms, never in the
  booster's source. Rd needs no header: with its common-gate device off it carries only that
  device's leakage (nA), and a header would add its resistance to Rd, lowering the vos pole at
  ss_hot where the bandwidth has least margin. The sinks are off with ibc.
- autia_sf: the post-amplifier's tails are off, so its loads pull the followers' gates to vdd.
  Each follower's drains are opened by a PMOS header of its own, then outp is parked at vss by an
  NMOS and outn at vdd by a PMOS. One header shared by both followers would leave a path from the
  outn park through follower N backwards and follower P to the outp park (0.3 to 0.6 mA).
- autia_dl: off with ibd, its sink's gate at vss.

The switches that stay on signal nodes in fixed mode are sized so that no row of the
specification loses its margin: the iin and din switches are matched, so their leakage and
capacitance appear on both halves. Each Rb header is 67 Ohm at tt (104 Ohm at ss_hot), and Rb's
five segments are each 1 um shorter to take those 67 Ohm back out, so that iin, din and the sinks'
headroom stay where they were.
Wake-up is the bias's own start-up (0.5 us at tt) followed by the chain's settling, against 5 us.

### Adaptive decision level (autia_dl)

Ports vdd vss adapt outp outn ibd dref. ibd is a 10 uA output of the bias (one unit of its
PMOS mirror), which autia_dl draws only in adaptive mode, so that fixed mode spends nothing on
the loop. In adaptive mode the 20 uA reference sink's gate is pulled to vss (in fixed mode a pass
switch gives it ibc), so no switch stands in its drain on din, where it has only 0.113 V above
saturation at ff_hot. The loop's own sink on dref (the dummy's photodiode copy, 50 Ohm from din)
takes its place:

- A PMOS pair of large devices senses outp - outn through series rsil resistors, which keep the
  pair's capacitance off the outputs in fixed mode too and filter the data. Its NMOS mirror load
  runs in strong inversion, so that the load's threshold mismatch counts little at the input, and
  it charges an integrating cap_cmim Cint to vss.
- The sink is a fixed floor of about 8 uA plus a wide sink driven by the integrator's voltage Vint,
  so that Vint spans only a few hundred mV from the floor to the ceiling of about 230 uA (at least
  210 uA at every corner, above the 200 uA mean of 0 to 400 uA) and the sense pair's finite gain
  adds little offset. Vint is clamped 150 to 200 mV outside that span, so that it cannot wind up
  in darkness or overload and the clamps leak nothing at an operating point.
- While adapt is low the sink's gate is at vss, so that no loop current reaches dref in fixed
  mode. When adapt rises, Vint is held for about 1 us at the 20 uA point, the gate voltage of a
  scaled replica of the sink that carries a copy of ibd, so that the loop starts near its answer;
  the window starts only once ibd flows, which on wake-up is after the bias has started.

outp - outn = Zt (Ipd - Isink) + Vos, and the loop nulls its mean, so the 20 uA reference's error
and the offsets of the post-amplifier and followers are inside it. The sense pair's own offset is
not, which is why its devices are large. With gm_s the sense pair's transconductance and gm_k
the sink's (dIsink/dVint), the loop is first order:

    tau = Cint / (gm_s gm_k Zt)

It is slowest where Zt is least (1.05 kOhm at ss_cold, 1.11 kOhm at ff_cold) at the smallest mean
current, where gm_k is least. With Cint = 4 pF, gm_s = 12 uS and gm_k = 100 uS at 12 uA, tau = 3.2
us at ss_cold. At ss_hot (Zt 2.15 kOhm)
and a 200 uA mean the loop would be ten times faster, but the sense pair is then driven far past
its linear range by the 400 uA swing, so Vint slews at I_s / Cint (0.25 V/us for 1 uA) and moves
by at most 7 mV over PRBS7's 7-bit run. On PRBS15's 15-bit run (60 ns) at 0 to 24 uA the level
moves by 60 ns / 3 us of the 12 uA half swing, 2 %.

- A dark fibre leaves the sink at its floor, where the loop is clamped and no longer nulls the
  chain's own offset: outp - outn = -8 uA x Zt plus the chain's mismatch offset, -8.4 mV at
  ss_cold to -17 mV at ss_hot before mismatch. The 20 uA reference's error, most of the fixed
  mode's offset, is not in it, and the chain's mismatch part is about 2.5 mV (3 sigma), so the zero
  stays some 6 mV clear of the output noise (0.23 mV rms at ss_cold).
- When light returns after darkness, Vint starts at the floor's clamp. The level is then between
  the zeros and the ones of any swing of the range, so the bits are right at once, and the loop
  reaches the mean in a few tau.
- The decision level stays where the chain's output common mode is, 1.0 to 2.0 V, since the loop
  moves only the dummy's current.
- The extra power on the specification's 0 to 40 uA link is the sense pair, the replica and ibd,
  about 20 uA or 0.07 mW at tt, against 0.5 mW. A larger link draws its mean photocurrent through
  the dummy as well, 0.6 mW more at 0 to 400 uA, which is the link's own cost, not the loop's.
- At 0 to 24 uA the margin is thin: the half swing is 12 uA x 1.05 kOhm = 12.6 mV at ss_cold, so
  ISI, the loop's droop and the sense pair's offset together must stay under 2.6 mV.

Adaptive mode needs DC-balanced data (PRBS, 8b10b, Manchester). An optical encoder's unbalanced
pattern uses fixed mode.

### Budgets of the modes (project rows, every corner unless named)

| figure | target |
|---|---|
| supply current in power-down, vdd and vddl, dark and with 40 and 400 uA of light | <= 1 uA at tt, <= 5 uA |
| photodiode pin in power-down, with light | within 0.1 V of vss |
| vddl absent with vdd up, from the input stages set on (en and auto left high) and set off; vddl rising after vdd; vddl dropped while on | power-down, same current |
| wake-up, en high to PRBS7 decided right with margin >= 10 mV | <= 5 us fixed, <= 20 us adaptive |
| en toggled off and on during data | the receiver starts again every time |
| adaptive mode, PRBS7 at 0 to 24 uA and 0 to 400 uA | 0 errors, margin >= 10 mV |
| adaptive offset, mean + 3 sigma, 50 seeds, DC input | <= 3 mV |
| dark fibre; light back after 100 us of darkness | steady zero; bits right within 10 us |
| power in adaptive mode above fixed mode | <= 0.5 mW at tt |

### Status of the modes

The control, the loop and the power-down switches in the bias, the core and the followers are
built, drawn DRC and LVS clean, and each block is signed off alone by its own configuration on its
extracted layout. The receiver's mode benches and rows are in signoff/autia.toml and run at the
five corners on the receiver with all six blocks extracted. Figures from a full `signoff run
signoff/autia.toml` at commit d03571b (extracted, five corners):

| row | limit | worst | where |
|---|---|---|---|
| power-down vdd current, dark and lit | 5 uA (1 uA at tt) | 0.31 uA (0.19 at tt) | ff_cold |
| power-down entry, 2 us after en falls | 5 uA | 0.32 uA | ff_cold |
| photodiode pin in power-down | 0.1 V | 40.8 mV | ss_hot |
| vddl absent, rising, dropped | 5 uA | 2.30 uA, while vddl rises | ff_cold |
| wake-up, fixed, three times | 5 us | 0.62 us | ss_hot |
| wake-up, adaptive | 20 us | 0.44 us | ff_hot |
| adaptive 0 to 24 uA, margin | 10 mV | 12.3 mV | ss_cold |
| adaptive 0 to 400 uA, margin | 10 mV | 206 mV | ss_cold |
| dark fibre | below -2 mV | -9.2 mV | ss_cold |
| light back after darkness | 10 us | 4.3 ns | tt, ff_hot |
| adaptive offset, mean + 3 sigma, 50 seeds | 3 mV | 1.48 mV | ff_hot |
| extra power, adaptive | 0.5 mW | 0.097 mW | tt |

The 0 to 24 uA margin is thin at ss_cold and ff_cold (12.3 and 13.0 mV against 10 mV), and so is
the margin of the light-back bench's last pattern at ss_cold (10.3 mV; its row is the time to the
first right bit). The swing sweep (`make adaptive-swing`, doc/adaptive_swing.md, extracted) runs
PRBS7 in adaptive mode from 0 to 3 uA up to 0 to 600 uA at tt and ff_cold: 0 errors from 0 to
9 uA up at both, but at 0 to 12 uA, the low end of the range, the margin is 7.5 mV at tt and
3.4 mV at ff_cold, below 10 mV (doc/failures.md). The PRBS15 and 8b10b-like
records in adaptive mode are not built; they stand in signoff/pending with the model's loop
floor and ceiling and the datasheet's mode plots.

CI time: `.ci/run` took 95 minutes on 8 cores on a clean clone at ebb4466, well over the 30
minutes aimed at; the receiver's configuration took 5226 s of it, mostly the five corners of the
mode benches (wake-up alone 20 to 30 minutes of one core a corner), the 550 mismatch runs of the
two offset rows and the faults' reruns (signoff/pending, ci_time).

## Model

model/autia.va is a Verilog-A model of the whole receiver for OpenVAF: the photocurrent through the
input resistance to a transimpedance, cubic compression, a complex pole pair on internal nodes, the
output offset and common mode, and a white input noise current. The model bench (`python3 -m
autia.model`, bench model) runs the ac, zin, noise, offset and THD benches on the transistors at the
sign-off's corner, with every block extracted, fits the parameters with autia/fit.py and simulates the
fitted model in ngspice behind the same photodiode model. It prints the model's own bw_mhz and
zt_db and bw_err_pct against the transistors. Row model_bw_mhz (at least 250 MHz) holds the model's
own bandwidth, so a slip in the circuit that the refitted model follows is still caught.

## Layout

Each block is drawn by a short Magic script that places the kit's device generators and wires them
with straight segments, and every device size is read from the block's netlist
(layout/netlist.tcl), so a size is written once. Each block has its own kind-analog configuration
with DRC, LVS and its row on that block alone, at tt, ss_hot and ff_cold. The bias cell's
configuration adds two corners (ss and ff devices, wcs passives, -40 C, 3.6 V) for the start-up
branch's current after start, and holds the planted start-up fault.

| block | script | size um | matching | own row |
|---|---|---|---|---|
| autia_core | layout/autia_core.tcl | 268.3 x 206.7 | halves ABBA with end dummies, 44 mirror units common-centroid, rsil arrays ABBA with a dummy bar at both ends, input shunts and Rb headers ABBA | input resistance, pin in power-down |
| autia_bias | layout/autia_bias.tcl | 213.7 x 136.4 | the core unit in the middle of its eight multiples (3 x 3), the tops on pgate in one row, the ibp tops between the threshold mirror's in the cascode row, the threshold rsil array with a dummy bar at both ends | start-up from the dead state; start-up branch off after start |
| autia_post | layout/autia_post.tcl | 237.5 x 191.2 | pair units ABAB, tails and cascodes ABBA, loads and tail resistors interleaved with end dummies | gain at 10 MHz |
| autia_sf | layout/autia_sf.tcl | 138.5 x 100.5 | follower and sink units ABBA, sink resistors interleaved with end dummies | bandwidth into 200 fF |
| autia_ctrl | layout/autia_ctrl.tcl | 93.3 x 103.9 | the set paths' sixteen 10 um units in one row, the detector NMOS at their L in the next, the detector's long PMOS in one column | states and currents with vddl present, absent, rising and dropped; trip above the input stages' switching level |
| autia_dl | layout/autia_dl.tcl | 266.3 x 202.8 | sense pair halves ABBA, loads ABBA, sense resistor chains interleaved with end dummies, clamp copies one finger of the wide sink on its source | floor, ceiling, time constant, preset, offset, fixed-mode currents, power |

The macro, layout/autia_rx.tcl, places the six drawn blocks inside a vdd and vss ring and joins
their ports with straight metal4 runs in the blocks' own spine columns and at most one metal5
segment a net. The core is mirrored so that its spines face the post-amplifier's across their
capacitor strips, which overlap, with the post-amplifier's capacitor between the core's two. vos
passes under that capacitor and vor over it, each to the input on its own side. The followers
stand upside down on the post-amplifier with their inputs straight above its outputs, and the bias
stands turned round on the core. The control stands mirrored on the bias, and the decision-level
loop on the followers, right of five columns beside iin's that carry on, onb, fixed, adapt and ibd
between a band of tracks above the bias and a band below the loop, which also holds dref and the
loop's sense taps. The script reads every block's size, port labels and capacitor
strip from its GDS, and stops if the core's capacitors would meet the post-amplifier's or the two
wires. With the modes' blocks the macro is 550.5 by 582.8 um (0.321 mm2, 0.186 mm2 before them).
iin, outp, outn, vddl, en and auto are pins on metal4 at the top edge, vdd and vss on the ring's metal4 legs. `make layout` writes build/layout/autia_rx.gds with
its LEF abstract autia_rx.lef beside it; signoff/autia_rx.toml checks DRC, LVS and the LEF, and
holds the bandwidth of the flat extraction, the wiring between the blocks included, to 250 MHz.
Before the modes' blocks were placed, `signoff run signoff/autia_rx.toml` read 341, 260 and 436
MHz at tt, ss_hot and ff_cold; the figures of the present arrangement are those of the CI run. The GDS, the LEF and the extractions are built by make and by the sign-off, never
committed.

![autia_rx macro](doc/autia_rx_layout.png)

![autia_core layout](doc/autia_core_layout.png)

## Use

Set-up and the typical-corner table:

    make

The tests and the sign-off, which is what CI runs (`.ci/run`):

    make check

`make` creates a Python environment under build/venv from requirements.txt (numpy, scipy,
matplotlib, pytest) and puts it first on PATH for every step, the sign-off's post scripts and the
model bench included. `make check` runs pytest on the measures, the fit and the model, compiles the
model with OpenVAF, draws the four blocks and the macro, and runs `signoff run` on every
configuration in signoff/, printing the wall time of pytest and of each configuration. `make`
runs the nine benches at tt side by side, two cores each (`make CORES=4` on a smaller machine),
and prints each bench's figures as it ends. The
project needs ngspice (45), OpenVAF, Magic, KLayout, the IHP SG13G2 kit under `PDK_ROOT`
(`$PDK_ROOT/ihp-sg13g2`), the `signoff` command and Python 3. The last line that `signoff run`
prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending, which CI prints.

Records outside CI:

| target | writes |
|---|---|
| `make crossings` | doc/crossings.md, every crossing's figures against their limits |
| `make offset-population` | doc/offset_population.md, the offset on 200 other seeds |
| `make layout-png` | doc/autia_core_layout.png and doc/autia_rx_layout.png |
| `make adaptive-swing` | doc/adaptive_swing.md, PRBS7 in adaptive mode at swings from 0 to 3 uA up to 0 to 600 uA, at tt and ff_cold, and the smallest swing with 0 errors |
| `make model-records` | doc/model_records.md and doc/thd_amplitude.csv, long eyes and THD against amplitude on the model |
| `make datasheet` | doc/datasheet.md and its plots, from the last `make signoff` and the model records |

## Changing the design

- A device size lives once, in its cell (cells/NAME.sp), with the reason for it beside the device.
  The block's script reads it, so `make layout` redraws the block; a change in the number of
  units or segments also needs the script's row patterns. LVS in signoff/NAME.toml compares the
  two.
- A bench is a plain ngspice deck in benches/, named in signoff/autia.toml with its post script
  (`python3 -m autia.post BENCH`). The photodiode and the comparator load are
  benches/photodiode.inc, which the Python decks and the fit read too.
- The corners and the specification's rows are in signoff/autia.limits.toml, copied from the lock
  and never edited here. The project's own rows and the faults are in signoff/autia.toml, the
  blocks' corners in their own configurations, and the crossings in crossings/autia_crossings.toml.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: autia_bias, autia_core, autia_post, autia_sf, and the top autia_rx |
| layout/ | one Magic script a block and the macro's, the netlist size reader, the script that draws the pictures |
| benches/ | ngspice decks: ac, zin, loop, noise, link, thd, offset, startup, sweep, and each block's own bench; the photodiode and sink probe includes; prbs7.inc is generated by `python -m autia.prbs` |
| autia/ | raw-file reader, measures, the benches' post script, the sign-off run reader, the model's fit and bench, the records, the crossing reports and the datasheet |
| model/ | the Verilog-A model, compiled by `make model` into build/model |
| tests/ | pytest tests of the measures and the decks; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the locked limits, the project's configurations (autia, and one for each block and the macro) and the pending list |
| crossings/ | the configurations of the crossings and the offset population |
| doc/ | design review, design failures, crossings, offset population, results, datasheet and its templates, layout pictures |

The project is released under the MIT licence (LICENSE).
