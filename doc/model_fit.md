# The chain model at each corner

The model in `model/` is the chain's small-signal equations, with every circuit parameter fitted from block runs that the `model` bench makes at the corner, on the extracted core. From the echo EMF to the load it reads

```
G(f)   = HP(f_tx) * LNA(f) * a_f HP(f_c) * Rload / (Rout + Rload) HP(f_block)
LNA(f) = -(Cs / Cf_eff) HP(f_low) LP(f_high),   A(f) = A0 / (1 + j f / f_a)
Cs     = Ctx Chv / (Ctx + Cd + Chv),   Csrc = Chv (Ctx + Cd) / (Ctx + Cd + Chv) + kappa Chv
```

where HP and LP are single poles, f_tx is Rtx against the transducer node, and f_low and f_high are the roots of the charge amplifier's loop with A(f), Cin, Rf and Cf. Cf_eff is close to Cf + (Csrc + Cin + Cf) / A0. The noise is a white current at the input, a white voltage in series with the LNA's gate, Rtx's thermal current, and the follower's density at the load. Past the small-signal chain, the LNA output is limited softly at the levels of an overload run, and a pulse leaves the LNA output offset by a fitted level that decays with the recovery constant.

| Block run | Parameters |
|---|---|
| The transducer network alone, pad shorted (`.ac`) | pulser pair capacitance `Cd` |
| The core driven through Ctx in series with Chv, follower and bias as its load (`.ac`, `.noise`) | `A0`, `f_a`, `Cin`, `Rf`, `Cf`, input current and gate voltage noise |
| The follower fed from 1 kohm into the load (`.ac`, output impedance, `.noise`) | `a_f`, `f_c`, `Rout`, follower noise |
| The core in the chain's surroundings, the monocycle up and down for 1 us, and a 0.5 V tone burst | input clamp levels, offset at 600 ns, recovery constant, output range |

The figures below are the model's, fitted at each corner named (tt from `model_tt.json`, ss from `model_ss.json`, ff from `model_ff.json`, sf from `model_sf.json`, fs from `model_fs.json`) and written by `make model-records`. Only the chain's gain and SNR come from the transistor chain, run by the same bench at the same corner.

| Corner | Pair capacitance (pF) | Cs / Csrc (pF) | A0 | Cf_eff (fF) | Low pole (MHz) | High pole (MHz) | Follower and load at 40 MHz (dB) | Model gain (dB) | Chain gain (dB) | Difference (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.75 | 1.026 / 2.358 | 29.4 | 259 | 5.0 | 314 | -6.96 | 4.85 | 4.85 | 0.002 |
| ss | 1.74 | 1.027 / 2.358 | 34.8 | 240 | 5.0 | 208 | -7.42 | 4.98 | 4.95 | 0.027 |
| ff | 1.77 | 1.022 / 2.364 | 22.3 | 301 | 5.3 | 405 | -6.68 | 3.83 | 3.83 | 0.007 |
| sf | 1.77 | 1.022 / 2.364 | 29.6 | 265 | 4.2 | 229 | -7.63 | 3.91 | 3.89 | 0.019 |
| fs | 1.77 | 1.022 / 2.364 | 22.9 | 292 | 7.4 | 274 | -7.00 | 3.63 | 3.66 | 0.025 |

| Corner | LNA gate noise (nV/rtHz) | Input current noise (pA/rtHz) | Rf alone (pA/rtHz) | Follower noise at the load, in band (nV/rtHz) | Output range (V) | Recovery, up / down (ns) | Model SNR (dB) | Chain SNR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.98 | 0.38 | 0.36 | 1.55 | -0.72 to +0.82 | 229 / 225 | 26.37 | 26.39 |
| ss | 1.12 | 0.34 | 0.33 | 1.33 | -0.69 to +0.81 | 227 / 226 | 25.79 | 25.86 |
| ff | 1.02 | 0.45 | 0.43 | 1.95 | -0.77 to +0.87 | 229 / 198 | 25.69 | 25.70 |
| sf | 1.31 | 0.38 | 0.36 | 1.46 | -0.64 to +0.75 | 205 / 206 | 24.37 | 24.44 |
| fs | 1.23 | 0.49 | 0.51 | 2.32 | -0.81 to +0.90 | 229 / 171 | 24.38 | 24.44 |
