# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from
the schematic, at the corner named, from the run named.

## LNA

**Disabled output pulled to ground.** A header switch alone leaves the inverter NMOS on
while disabled, so it drags `out`, and through `Rf` the input, to about 0.25 V against the
keeper. We added a footer switch (`xmfoot`) so both halves of the inverter are cut off and
the keeper alone sets the parked level.

**Keeper current.** A keeper of two single 20 um long low-Vth devices draws 0.38 uA at ff,
85 C (scratch op sweep). Two devices in series on each side bring it near 0.2 uA.

**Parked levels at 85 C.** With enable low, the leakage of the low-Vth header and footer
charged the inverter's sources, so the inverter halves turned on against the keeper and the
parked input and output sat 0.6 V from the enabled operating point at tt, 85 C (`powerdown`
run). Parking switches now pull `psrc` to vss and `nsrc` to vdd while disabled. With the
low-Vth switches parked that way their leakage became 65 uA of power-down current at ff,
85 C, so the header and footer are now standard-Vth devices at L 0.35 um: the parked offset
is 0.04 V and the power-down current 6.0 uA at ff, 85 C, most of it the limiter's replica
rests. The LNA `gm` at ss, 1.62 V, 0 C stays at 20 mS with a 500 um header.

**Parked level at fs.** The keeper runs in weak inversion and the inverter in strong
inversion, so their trip points part at the skewed corners. At fs, 85 C the parked input and
output sat 0.205 V below the enabled levels against the 0.2 V row (CI sign-off run, extracted
core). Doubling the keeper PMOS width (Wp 4 Wn) raised the keeper's trip: the worst parked
offset is now 0.12 V at fs, and the others 0.02 to 0.05 V (schematic, `powerdown` at 0 and
85 C). The keeper then draws 0.20 uA at tt and 0.35 uA at ff, 85 C (schematic operating
point), above the 0.2 uA that the plan gave it, and the power-down current rises with it.

## Limiter

### The first limiter

The limiter took most of the design time. Attempts were run as transients of the LNA and
limiter with the transducer, pulser and coupling capacitor (scratch pulse runs, both pulse
polarities, an echo 600 ns after the pulse), first at tt and then at the five corners.

1. **Both clamps on at idle.** The first feedback gates were plain inverters of a standard
   PMOS and a low-Vth NMOS. At the idle LNA output they sat in their transition region, so
   the clamp gates idled at 0.9 V and 0.7 V and the loop oscillated rail to rail before the
   pulse. Fix: a diode-connected level shift in series with each gate's idle device, so the
   gate is cut off at the idle output.
2. **Relaxation oscillation after the pulse.** With strong feedback gates the loop of LNA,
   gate and clamp (three inversions) rang at about 500 MHz for the whole run, because any
   clamp that fired pulled the input past the LNA's trip point and the LNA swung the other
   gate on. This is the failing case F5 of the review. Making the gates weak stopped the
   ringing but let the input reach -1.6 V, because the gates were too slow for the first
   0.3 ns of the pulse.
3. **AC-coupled feedback gates.** Coupling the gate inputs to the LNA output through
   capacitors, biased from a replica of the trip point, removed the slow hold loop but still
   rang when the dead band was set by a current mirror. Dropped.
4. **Fast path.** A MIM capacitor from the input to each clamp gate lets the gate follow the
   input step with no loop delay. The weak feedback gates then only hold the clamp through
   the half cycle. With this, tt stayed within -0.29 V and vdd + 0.17 V.
5. **Low-Vth clamps leak.** The sizing sweep shows a low-Vth PMOS clamp at L 0.35 um
   leaking about 50 uA at ff, 85 C, and 14 uA at fs for L 0.5 um. Through `Rf` that moves the
   LNA output by volts. Fix: standard-Vth clamps at L 0.15 um, with the gates brought to
   rest a diode drop inside their rails (`nhold`, `phold`) so the fast path needs less swing.
6. **Defined bias at the rest levels.** Feeding the rest diodes from current sources put
   the clamp gates 0.5 V from their rails and left 38 uA flowing through both clamps at tt,
   which shunted the input and cost 1.9 dB of gain. The rest diodes now carry only leakage.
7. **Rest levels tied to the rails.** Removing the rest diodes made the loop ring again after
   the pulse at tt and fs, so they stay.
8. **Idle conduction at ff, 85 C.** With the feedback gates level-shifted by fixed device
   thresholds, the sum of the stacked thresholds falls below the 1.98 V supply at ff. Both
   gates then conducted at the idle output, `nhold` rose to 0.43 V and both clamps carried
   about 30 uA against each other (op of the `ac` run at ff). The 1.1 mS at the input, with
   the gates' gain of 0.8, formed a servo that removed the gain below 20 MHz and peaked it
   at 40 MHz: `flatness` read 12.6 dB, `snr` 16.6 dB and `limiter_stability` 27 deg at ff.
   The p clamp at L 0.15 um also leaked 3.7 uA by itself at ff with its gate at vdd.
   Attempts that failed: clamps at L 0.18 and 0.2 um (ff fixed, 0.3 V less clamping at
   ss); a standard-Vth shift on the p side (idle conduction down by a third only);
   standard-Vth or stacked shifts on the n side (too weak at ss, `clamp_high` 0.63 V and
   the echo 3.9 dB low); wider rest diodes (not enough at ff); bias currents into the rest
   diodes (clamps conduct at idle); rest levels tied to the rails (rings).
   Fix: each feedback gate now takes `sense` through a 0.2 pF capacitor and is biased
   through 500 kohm from a diode of its own kind, fed by one 0.3 to 0.85 uA reference. At
   idle it then carries a fixed fraction of that current, so its trip point sits a fixed
   step from the LNA's own idle output at every supply. The p clamp went to L 0.17 um and
   1300 um (0.23 uA leakage at ff, the same drive at ss), with a 6 pF fast path.
9. **Pumped gate charge after the pulse.** With the referenced gates the clamp gates kept
   the charge that the pulse pumps into the fast-path capacitors, because only nanoamperes
   return them. `recovery` read 1.01 dB at ss and the `frame` echo gain -0.13 dB at ss.
   Stiffer rest nodes rang at ss (about 18 MHz), and wide hold devices coupled `sense`
   into the input and cost up to 6 dB of gain at 10 MHz. Fix: the p-side hold device
   takes its gate from `downgate`, which follows `sense` but rests 0.9 V below `phold`, so
   it is firmly on at idle and clears the charge, and it is narrow (1 um) to keep its
   coupling small. The n-side hold must stay on `sense`, because from `upgate` the DC point
   latches with `gn` high at ss. `recovery` is now 0.72 dB at worst (fs).
10. **Reference left on while disabled.** Switching the 0.3 to 0.85 uA reference off with
    the enable cut the power-down current at ff from 3.3 to 2.1 uA, but the gate biases
    then took too long to settle after enable, and in the `frame` run the input reached
    vdd + 0.62 V at ss. The reference stays on.
11. **Power-down current.** With the level-shifted gates, the p-side pull-down stayed on
    at the parked LNA output at ff, 85 C and fought the disable switch on the p-clamp gate:
    98 uA with enable low (`powerdown` run at ff). The referenced gates removed the fight,
    and the power-down current is now 0.58 to 3.3 uA, most of it the limiter reference and
    clamp leakage. The stretch row of 1 uA is still missed at tt, ff and fs.

### The second limiter

Run at the crossings of the specification's ranges, the first limiter above missed
`recovery` by up to 3 dB: the fast path drove each clamp gate past its rail, the junctions
clipped it, and nanoamperes restored it, so both clamps still carried tens of microamperes
600 ns after the pulse. It also left the input unclamped while disabled (-0.85 V and vdd +
2.09 V at tt) and its p clamp was switched by the fast-path capacitor rather than its gate.
The attempts below were scratch runs of a pulse deck (both polarities, enabled and
disabled) on the schematic, at the corner named.

1. **Resistive rests and inverter drivers.** Each clamp gate rested on its rail through
   100 kohm, kept its fast path, and was driven by CMOS inverters on AC-coupled copies of
   the LNA output. Drivers at L 0.15 um biased from references at L 0.5 um ran far above
   their ratio through DIBL, so `gn` sat at 1.27 V with the n clamp on. With matched lengths
   the fast path pumped the opposite gate on as the input came back from the first half
   cycle: both clamps carried 33 mA against each other at the end of the pulse, and the LNA
   output was still 0.35 to 0.42 V off 600 ns later (tt).
2. **Dead-band inverters, fast path only while disabled.** Strong pull-ups with pull-downs
   that hold each gate at its rail at idle, and the fast path switched in only while
   disabled. The loop of LNA, inverter and clamp oscillated rail to rail at ss, with the
   input swinging from 2.2 V to -0.5 V until 700 ns and 1.0 V above the supply during the
   pulse.
3. **The first limiter with resistive rests.** 100 kohm from each gate to its rail and no
   disable switches moved the rests to the rails, so the fast path needed more swing:
   the input reached vdd + 0.64 V at ss and vdd + 0.68 V at fs, 0 C, and the gates were
   still 0.3 to 0.5 V off their rests at 600 ns.
4. **Follower clamps, kept.** Each large clamp is now a source follower with its drain on
   a rail and its source on the input. Its gate rests on a diode-connected copy of itself
   (1/500 and 1/670 of its width) fed from a poly resistor and decoupled by 5 pF, so the
   clamp turns on by itself as soon as the input passes a rail, with no loop delay, and it
   does the same while disabled. Nothing is pumped: the rests move by under 5 mV through the
   pulse. Two small low-Vth followers with poly in series, gated by the LNA output, take
   what current is left on the input afterwards. Over eleven corners and
   crossings the input stayed within -0.38 V and vdd + 0.43 V (ss, 85 C), and the echo
   error at sf, 1.62 V, 0 C fell from 3.04 dB to 0.39 dB.
5. **Feedback inverters on the clamp rests.** To switch the large clamps from the LNA
   output as well, skewed inverters on the LNA output pulled each rest to its rail while
   its side was active. At ss the p-side inverter stayed on for 500 ns after the pulse,
   because the relaxation current holds the LNA output 0.13 V low, within the inverter's
   margin, and a fully driven follower pulls the input past the LNA's trip point, so the
   loop becomes bang-bang. Not kept. The large clamps are therefore not switched by
   feedback inverters, which the specification's technique asks for, and this stays open
   in `signoff/pending` with attempts 1, 2 and 5 as its record.
6. **Restore followers at 100 uA.** With 4 um and 8 um followers behind 4.6 kohm, the
   p-side case of `loop` at 100 uA never reached unity at sf, 1.62 V, 0 C: the series poly
   took 0.46 V, so the follower sat in triode. The followers are now 8 um and 16 um behind
   2.1 kohm, and the worst limiter margin is 61 deg at ss. Tying the p follower's body to its
   source helped at cold corners but let it conduct at rest at ff, 85 C, where the LNA loop
   gain at 100 kHz fell to 0.8, so its body stays on vdd.
7. **Drain cascodes on the clamps.** A cascode under each clamp's drain kept each device under
   1.95 V during the pulse, but the input reached vdd + 0.51 V at ss, 85 C, over the
   clamp row, because the cascode's own gate-source voltage adds to the clamp level. Not
   kept.
8. **Drain poly on the clamps, kept.** The conducting clamp saw up to 2.35 V from drain to
   source (p clamp at fs, 1.98 V, 85 C, `release`), over the 1.95 V model range. The pulser
   sets the clamp current through the coupling capacitor, so we put poly between each drain
   and its rail to take the excess. With 12 ohm alone the worst was still 2.01 V, because
   between 5 and 20 mA the clamp level moves about as fast as the resistor drop grows. The
   input also reached vdd + 0.39 V at tt against 0.34 V: at L 0.15 um the lower drain
   voltage raises the clamp threshold through DIBL by 40 to 60 mV, even though the clamp
   stays 0.74 V clear of saturation. At 22 ohm the input reached vdd + 0.49 V at ss, 85 C.
   Each drain now has six 5.73 x 0.52 um segments of `res_high_po` in parallel (14.7 to
   19.5 ohm), and the rests carry three times their current (160 um of poly in place of
   476 um), which brings the levels back and takes another 50 mV off the drain-source
   voltage. Over the corners and the sf and fs crossings the worst drain-source voltage is
   now 1.91 V (p clamp at fs, 1.98 V, 0 C, schematic core), the clamp levels stay within
   -0.37 V and vdd + 0.42 V, and the turn-on is unchanged (20 mA within 270 ps of the
   pulse start). The cost is the rests' current, which adds 6 to 11 uA to the power-down
   current at 85 C. Twice the rest current in place of three times would halve that but
   leave 31 mV of margin on the drain-source voltage. Rows `clamp_n_vds`, `clamp_p_vds` and
   their `_range` rows hold the figure at 1.95 V.

### Why the specified limiter is out of reach

The specification's technique switches two large clamps by feedback inverters that sense
the LNA output. Attempts 1, 2 and 5 above, and the weak gates of the first limiter (its
attempt 2), all tried it and pumped, latched or rang. The best they held was -1.6 V with
weak gates and vdd + 1.0 V with dead-band inverters. Worked through with the landed design,
the loop fails in three places, and no sizing mends all three:

1. **It is too slow at the slow corners.** A 2 ps step run of the first nanosecond of the
   pulse (scratch copy of `pulse`, extracted core, five corners) has the input resting 1.2
   to 1.5 V from the nearer limit and moving at 4.5 to 5.9 V/ns by 200 ps, so an unclamped
   input passes a limit 285 to 330 ps after the pulse starts. The LNA output has moved
   0.3 V, the least trip margin that echoes of tens of millivolts leave an inverter, after
   111 ps (ff) to 159 ps (ss). An inverter of 32/64 um into a 0.5 pF clamp gate then takes
   41 to 87 ps to its 50% point with a 57 to 138 ps transition (`make tables`, ff to ss), so
   it drives the clamp fully 200 ps (ff) to 315 ps (ss, fs) after the start. That is
   about 100 ps early at ff and up to 25 ps late at ss, sf and fs, before the inverter's
   own load on the LNA output is counted.
2. **The hold has far too much loop gain.** While a common-source clamp holds 43 mA, its
   transconductance is about 0.2 S, and with the LNA's gain of about 30 and an inverter's
   of about 7 into the input's 5 pF the loop crosses unity near 1 THz. The LNA and the
   inverter each put a pole near 2 to 5 GHz, so a 45 degree margin needs about 500 times
   less gain. The loop can only hold bang-bang, which attempt 2 showed as a rail-to-rail
   oscillation at ss.
3. **The release fires the opposite clamp.** When the pulse current turns, the clamp stays
   on for one loop delay, 150 to 250 ps from the times in item 1. At its 43 mA it removes 6
   to 11 pC that the pulse no longer brings, about 2 V on the 3 to 5 pF of the input, which
   passes the other limit and fires the other clamp. Attempt 1 ended with both clamps
   carrying 33 mA against each other.

Items 2 and 3 are hand calculations from the operating points (`op`) and the delay tables.
Read literally, "drains to the rails" makes each clamp a follower, and an inverter in a
follower's loop turns its feedback positive. The paper that introduced the technique let
its input reach 7 V, the breakdown of its process ("A 100-V Withstanding Analog-Front-End
for High-Resolution Intravascular Ultrasound Imaging", Section III), against our 0.5 V
beyond the rails. So the limiter keeps its follower clamps armed from replica rests, which
turn on with no loop delay and have no loop to release. Their cost against a common-source
pair is the input capacitance (the limiter loads the input with 0.44 to 0.50 pF,
`limiter_cin`, against 0.17 pF for a common-source pair at full drive) and the rests'
current, which stays on while the macro is disabled. `limiter_technique` stays in
`signoff/pending` with this record.

## Layout

**Input capacitance of the drawn core.** Extraction puts about 354 fF on `in` and 100 fF on
`lna_out`, against the 40 fF and 30 fF that the wire-load estimates gave, and 23 fF between
them that adds to `Cf`. Most of it is in the fingers themselves: each clamp's input strips
run beside its rail strips, and the inverter gates beside their drains. The chain's gain at
tt is 5.0 dB on the extracted core against 6.4 dB on the schematic (`ac`). Widening the gap
between the input and output trunks won back 0.1 dB, so the rest was left as it is.

**Poly resistor model.** Magic extracts `res_high_po` at 0.35 um as the width-specific model
`sky130_fd_pr__res_high_po_0p35`, which reads about 13% above the generic model at the same
length. The core's schematics now use that model, with `Rf` at 123 um for 130 kohm.

**Clamp current on the drawn metal.** The first drawing took each clamp's 43 mA from the
`in` port through a 1 um metal 3 lane and a 1 um metal 2 bus along the fingers, and to the
rails through 1 um metal 2. The sign-off extraction has capacitance only, so no bench saw
it. Extracted with wire resistance, the core had 4.6 ohm (n) and 5.6 ohm (p) from the `in`
port to the clamp sources, with the current shared equally between the fingers, and 7.8 ohm
from the `vdd` port to the n drain poly. We widened the paths in three steps, each checked
with `signoff extract` and a 70 ns record of `core_clamp` at ss and sf, 1.62 V, 85 C, on a
scratch configuration with `parasitics = "rc"`:

1. An input lane of 8 um in metal 2, 3 and 4, clamp buses of 3 um with metal 3 and 4 over
   them, and 3 um rail stubs. The input path fell to about 1 ohm, most of it the contacts
   and diffusion of the fingers themselves (24 ohm a finger on the n side and 52 ohm on the
   p side in the extraction). The port still reached -0.449 V and vdd + 0.512 V at ss,
   85 C, both on the first edge of the pulse, 50 mV beyond the later edges. A 16 um lane
   gave the same extracted resistance.
2. Before the clamp conducts, the input moves at about 8 V/ns, and the clamp's gate
   overlap capacitance drags its gate along. The extraction puts each finger's gate poly
   at the finger's centre (1.7 kohm for a 10 um finger), and the gates reached their 5 pF
   rests through 0.4 um of metal 2: 89 ohm from the n rest's plate to the n clamp gates and
   42 ohm on the p side. The gate feeds are now 3.5 um wide and the n clamp has 60 fingers
   of 5 um (21 and 24 ohm). The port reached -0.416 V and vdd + 0.491 V at ss, 85 C, and
   -0.439 V and vdd + 0.466 V at sf. The narrower fingers raise the n clamp's worst
   drain-source voltage from 1.90 V to 1.93 V (sf, 1.98 V, 85 C, `release` in CI,
   schematic core), inside the 1.95 V row.
3. That left 9 mV on the p side, which loses about 37 mV to its finger contacts at the
   peak. The p replica is now half as wide (0.75 um, 1/1330 of the clamp), so its rest sits
   about 40 mV further below vdd and the port reaches vdd + 0.450 V at ss, 85 C. The clamp
   still carries only leakage at rest.

The `in` port during the pulse, lowest and highest above vdd in volts, from `core_clamp`
(150 ns record, both polarities):

| Layout | Extraction | ss, 1.62 V, 85 C | sf, 1.62 V, 85 C | Run |
|---|---|---|---|---|
| first drawing | capacitance | -0.357, 0.417 | -0.374, 0.403 | `signoff sim`, scratch configuration |
| first drawing | with wire resistance | -0.570, 0.683 | -0.590, 0.676 | `signoff sim`, scratch configuration |
| widened | capacitance | -0.373, 0.377 | -0.393, 0.355 | `signoff sim`, scratch configuration |
| widened | with wire resistance | -0.416, 0.450 | -0.439, 0.420 | `signoff run signoff/etaclamp_core.toml` in CI |

With capacitance only, the n side reads about 20 mV lower than before, because a 5 um
finger has a slightly higher threshold than a 10 um one. The wider metal adds about 105 fF
on `in` (456 fF against 351 fF in the capacitance extraction), most of it between the input
and drain buses, which costs 0.15 dB of gain at fs (`ac`). A 300 ns record at the five
corners had the input back between 0.46 V and 1.17 V from 60 ns on, 15 ns after the pulse
ends, so the bench records 150 ns.

## Follower

**Replica PMOS forward-biased while disabled.** With the PMOS output gate pulled to vdd, its
bias resistor drove the replica PMOS drain above its well and about 10 uA flowed at ff. An
NMOS switch now opens that bias path while disabled.

**Leaky replica switch.** A `pfet_01v8` top switch leaked 0.65 uA at ff, 85 C. It is now a
`pfet_01v8_hvt` (0.3 nA off, 10 mV drop).

**Pair current at ss.** With the first sizes the output-pair current fell 33% at ss, 1.62 V,
0 C, against 30% allowed, because the bias falls 20% there and the output PMOS sees 0.3 to
0.6 V more drain voltage than its replica. A bias ratio of 8 with 4 um units, a 0.37 um
output PMOS and a wider NMOS bring it to -29.7%. The replica stack is then 1.454 V at ss,
at the 1.45 V line, so stack height and current ratio trade directly and this is the
balance we took.

**Output impedance.** The series resistor and 1/gm both follow the poly corner and
temperature, so the output impedance runs from 39 to 57 ohm over the corners (stretch
rows `zout_low`, `zout_high`). Not fixed.

**Wake.** A 4.4 pF sink on `vbn` made the follower take over 500 ns to wake. A stronger
start-up kick and a 40 ns gate coupling time constant bring it under 250 ns.

**Coupled n gate above the supply in the pulse.** While the limiter holds the input past a
rail, the LNA output swings from rail to rail in about 0.4 ns. `xc1` coupled 0.87 of that
onto `gn`, which rests 10 mV below vdd, and nothing held `gn` from above, so it rose 0.75
(fs) to 0.94 V (ff) above the supply at the five corners and 1.03 V at sf, 1.98 V, 0 C
(`stress`, `signoff sim` at the five corners and the 1.98 V range, and the sweep of every
process at 1.62 and 1.98 V and 0 and 85 C, in which `gn` set the highest node at all 20).
The power-down switch `xsw2` then had up to 3.0 V across its oxide. The other nodes of the
top level, follower and bias stayed within vdd + 0.38 V (the input) and -0.42 V (`gp`). We
tried three fixes, each in scratch `signoff sim` runs of `stress` at sf and ss, 1.98 V, 0
C, and of `ac`:

1. A PMOS clamp from `gn` to vdd (`pfet_01v8_lvt`, L 0.35 um, gate, far end and well on
   vdd). The LNA output rises at up to 4.6 V/ns, so about 3.7 mA has to leave `gn` through
   the clamp. 10 um held `gn` to vdd + 0.95 V and 100 um to vdd + 0.76 V.
2. 2 kohm of `res_high_po` in series with `xc1`, which cuts the clamp current to about 0.3
   mA, with a smaller clamp. A low-Vt PMOS near zero gate drive leaks at 85 C: 40 um held
   `gn` to vdd + 0.61 V, but at fs it lifted `gn` 9 mV above its rest and loaded it enough
   to cost 0.65 dB of gain (1.1 dB with the series poly) and to raise the flatness to 1.0
   to 1.1 dB. Standard-Vt clamps of 40 to 160 um at L 0.15 um held 0.63 to 0.69 V, and with
   the series poly they cost 0.3 to 0.6 dB of gain at tt and fs. A DC sweep of the two
   devices shows why: at 0.6 V of gate drive and 0 C (sf) the low-Vt PMOS carries 46 uA per
   10 um and the standard one 5.8 uA, while at zero drive and 85 C they conduct about 8.5
   uS (fs) and 0.05 uS (ff) per 10 um.
3. An NMOS pass device `xpass` between the LNA output and `xc1`, with its gate on vdd
   (landed). At rest it is 0.2 to 0.9 kohm in series with 0.8 pF. In the pulse it stops
   following once `fin` is a threshold below vdd (about 1.3 V at 1.98 V), so it limits what
   reaches `gn` instead of taking charge from `xc1`. At W 4 um and L 0.15 um it held 0.54 V
   but cost 0.63 dB of gain at fs, where it sits less than 0.1 V above its threshold. At W
   20 um and L 0.15 um it cost 0.11 dB at fs, but `gn` reached 0.69 V at ff, 1.98 V, 0 C.
   W 20 um at L 0.3 um was the balance. With `fin` on the two outer drain strips the fast edge
   pushed `fin` 0.2 V past its cut-off level and `gn` read 0.66 V at fs, 1.98 V, 0 C,
   against 0.61 V with `fin` on the shared strip.

With `xpass` the highest node is 0.36 V above the supply (fs, the input) to 0.60 V (ff,
`gn`) at the five corners and 0.61 V at sf, 1.98 V, 0 C (`gn`), and the lowest is `gp` at
-0.42 V (ss) (CI sign-off run, extracted core with the schematic follower). Over the 20
crossings of process, supply and temperature the highest node is at most 0.61 V above the
supply (`make crossings`). Gain fell by 0.02 dB at tt and 0.11 dB at fs, the echo error at
fs rose from 0.26 to 0.31 dB and the wake at fs from 238 to 256 ns.

While `xpass` is cut off, `xr1` keeps pulling `gn` towards its rest, so `gn` leaves the
path that the unmended follower gives it and comes back once the LNA output falls below the
cut-off level. We compared both followers at every process at 1.62 and 1.98 V and 0 and 85
C (the stress sweeps of `make crossings` before and after the change). With the pulse's
positive half first, `gn` and `gp` are back within 1 mV of the unmended path 120 to 270 ns
after the pulse starts. With the negative half first the LNA output returns to its rest
from above, through the cut-off level, and the gates are back 250 to 510 ns after the pulse
at 1.98 V and 340 to 620 ns at 1.62 V, where the cut-off is near 1.0 V. The longest are at
ss and fs, 1.62 V, 0 C, where `gn` is still 1.1 mV and `gp` 1.4 mV off when the echo
starts. There the echo error rose from 0.13 to 0.25 dB (fs, 1.62 V, 0 C, `make crossings`).

## Bias

**Ready from the wrong side.** The first ready detector watched the PMOS side, which the
start-up kick drives, so `ready_b` rose while `vbn` was still low. The detector now watches
the `vbn` side.

**Early ready.** A unit-size copy on the comparator node pulled it high through channel
charge as `vbn` rose. A small-area copy and 50 fF to vdd hold the node until current flows.

**Stuck supply-ramp start.** Once the comparator's resting level meant "ready", a start with
the supply ramping and enable high stayed at zero current. A capacitor to vdd and a weak
pull-up fixed it.

**Poly resistance.** `res_high_po` is about 325 ohm/sq in this PDK's model. Every resistor is
sized from simulated values.

## Benches

**Parameter names.** ngspice takes `ln` and `sgn` as functions, so `.param ln=0.3` and a
B source written with `sgn` fail to parse. We use whole names.

**Loop probe.** Every loop of the core passes through the LNA inverter's gates, so
`benches/loop.py` cuts there. It finds the inverter, the restore followers and the clamps in
the extracted core by how they connect to `in` and `lna_out`, checks their kinds and widths
against the schematics, and writes a copy of the core with Tian's probe between `in` and the
inverter's gates. The first version cut the schematic LNA between `Rf` and `Cf` and the
output, which the extracted core does not allow.

**Limiter cases from the gate cut.** With only the gate cut, the probe's DC cannot make a
restore follower carry its hold current. Pushing the inverter's gates to about -2.2 V drove
`lna_out` to vdd, and `Rf` still took most of the current, so at tt the n follower carried
1% of 1 uA and 72% of 20 uA. The copy therefore also takes the followers' gates through a
DC shift from `lna_out` and their rail ends through 0 V sources that read their currents,
and the bisection moves that shift. The probe then sees the LNA loop and the follower loop
together, as after a pulse. At fs the LNA loop gain at 100 kHz now reads 21.6 against 2.0
with the old cut, because the old cut left the p follower's path from `lna_out` to `in`
closed, and at fs that follower conducts slightly at rest.

**Vectors after a second analysis.** A vector made in the noise plot is not visible after
the following `ac`, so `noise.sp` prints it before switching plots.

**Transient step on the extracted core.** With the extracted core (about 490 devices and
parasitic capacitors) a `pulse` run took about a minute at a 50 ps largest step, six times
the schematic's. The long transients now take 200 ps as their largest step. At tt the echo
error moved by 0.0002 dB and the lowest input by 18 mV, both well inside their rows.
