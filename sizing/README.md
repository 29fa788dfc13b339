# Sizing tables

We size devices from tables rather than by trial. `python3 -m sizing` runs the ngspice sweeps below at tt (1.80 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 85 C), three runs at a time with one thread each, and writes the tables under `build/tables/` and the plots under `doc/plots/` (`make tables` puts the plots under `build/plots/` so that CI leaves the committed ones alone). Decks and logs go to `/tmp/sizing/run` (`--work` moves them). Any failed run, unreadable output or failed check makes it exit non-zero.

| Output | Content |
|---|---|
| `gmid/DEVICE_CORNER.csv` | gm/ID, gm/gds, fT, ID/W, Vgs, Vth, Vdsat and Cgg against length and gate voltage |
| `delay/inverter_CORNER.csv` | 50% delay and 10-90% transition of an `nfet_01v8`/`pfet_01v8` inverter into 0.2 to 2 pF |
| `alpha.csv` | clamp on current and off capacitance per um, `alpha`, `gamma`, `C_LIM` and clamp widths |

## gm/ID tables

Each device is one finger of 4 um (5 um for `nfet_03v3_nvt`) with Vds at half the supply and source and body at ground. PMOS tables give magnitudes, so a PMOS row reads like an NMOS one. The gate is ramped slowly in a transient rather than swept in `.dc`, because the model's own `cgg` leaves out the overlap and fringe capacitance, about 40% of the total for a short device. The gate current of the ramp carries all of it, so `ft_GHz` is `gm / (2 pi Cgg)` with the full Cgg.

`gm` is the slope of the terminal current, `d ln(ID) / dVgs` times ID. The model's internal `gm` is up to 8% higher at full gate drive because of the diffusion resistance, and the same factor is applied to its `gds`. The build fails if the two differ by more than the diffusion resistance can explain, which catches a misread column.

Lookups interpolate in gm/ID along the branch above weak inversion, and linearly in length:

```python
from sizing.gmid import lookup
row = lookup("nfet_01v8_lvt", "ss", 0.3, 15.0)
row["id_per_w_uA_per_um"], row["ft_GHz"], row["vgs_V"]
```

Note that the native device is only modelled from 0.5 to 0.908 um, and its current drops by about a third from L = 0.59 um to L = 0.6 um, where the model changes bins. Lengths near 0.6 um should be simulated rather than read from the table.

## Delay table

The input is a 50 ps ramp and the load an ideal capacitor, so the table is a first estimate for the feedback gates. The clamp gate adds Miller charge as its drain moves, which the limiter transient includes.

## alpha

The clamps are sized from

    C_LIM = gamma * C_HV / 2,    gamma = alpha * (dVp/dt)max,    (dVp/dt)max = 2 pi f Vpp

which is equation (1) of Section III.B of "A 100-V Withstanding Analog-Front-End for High-Resolution Intravascular Ultrasound Imaging" (Chen, Fleischman, Majerus). `alpha` is measured at ss, 1.62 V, 0 C on a 10-finger device of 4 um fingers with shared drains, of the limiter's clamp types (`nfet_01v8` at L 0.15 um, `pfet_01v8` at L 0.15 um). The on current is taken with the gate at its on rail and the drain 0.5 V beyond the other rail. The off capacitance is taken from an `.ac` sweep of the drain at half the supply with the gate at its off rail, and it contains the drain junction, Cgd and the fringe. The pair's `alpha` is the sum of the n and p values, because both clamps load the input and each must carry the full 43.4 mA peak.

With f = 40 MHz, Vpp = 100 V and C_HV = 3.45 pF, `gamma * C_HV / 2` equals `alpha` times the peak current `C_HV * 2 pi f * Vpp / 2` by algebra. The script checks that the two agree within 5%, so a slope taken from the amplitude (12.6 V/ns) fails the build.
