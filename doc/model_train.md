# Pulse-echo trains on the model

Written by `make model-records`. Every figure here comes from the Python model (`model/`), fitted by the `model` bench at each corner named (tt from `model_tt.json`, ss from `model_ss.json`, ff from `model_ff.json`, sf from `model_sf.json`, fs from `model_fs.json`), with `etaclamp_core` extracted. None is a transistor run.

Each train holds 36 frames of 12 us. A frame starts with the 100 V pulse, up or down, and carries four-cycle Hann echoes 0.6, 0.8, 1, 1.5, 2, 3, 5, 7, 10 us after it, all of one EMF amplitude. The frames step through every amplitude from 10 uV to 100 mV in half decades with both polarities, and the sequence is run 2 times over. Each echo is read as the pulse bench reads it (40 MHz amplitude at the load, inverted echo runs, half difference) and set against the same echo with the pulser silent. The compression is the silent echo against the model's small-signal gain.

In the model the pulse leaves the LNA output offset by the level fitted 600 ns after the pulse, decaying with the recovery constant, and the LNA output is limited softly at the levels of the overload run. The limit has no memory. A large burst also pumps the LNA output's level (most at fs), which the model leaves out, so the compression of the largest echoes is approximate. The echo error after a pulse comes only from the offset riding into that limit, and the LNA's gain does not move with its operating point, so for small echoes the `pulse` bench on transistors is the figure to trust. The input clamp levels are those of the bench's pulse run, because the model holds the input only as levels.

| Corner (model) | Input during the pulse, up / down (V) | Recovery constant, up / down (ns) | 1 mV echo at 600 ns (dB) | Worst echo error at 600 ns (dB) | Worst echo error, 1 us or later (dB) | Compression at 100 mV (dB) | Change between passes (dB) |
|---|---|---|---|---|---|---|---|
| tt | -0.29 to vdd + 0.31 / -0.29 to vdd + 0.31 | 229 / 225 | 0.064 | 0.109 | 0.009 | -0.40 | 1.6e-08 |
| ss | -0.32 to vdd + 0.36 / -0.33 to vdd + 0.36 | 227 / 226 | 0.020 | 0.129 | 0.010 | -0.18 | 3.2e-08 |
| ff | -0.26 to vdd + 0.26 / -0.27 to vdd + 0.26 | 229 / 198 | 0.146 | 0.147 | 0.011 | -0.95 | 5.5e-09 |
| sf | -0.38 to vdd + 0.35 / -0.38 to vdd + 0.35 | 205 / 206 | 0.036 | 0.086 | 0.006 | -0.42 | 3.5e-08 |
| fs | -0.31 to vdd + 0.36 / -0.32 to vdd + 0.36 | 229 / 171 | 0.349 | 0.359 | 0.034 | -1.63 | 3.6e-09 |

Echo error by delay and amplitude, tt fit (model, dB, the worse polarity):

| Amplitude | 0.6 us | 0.8 us | 1 us | 1.5 us | 2 us | 3 us | 5 us | 7 us | 10 us |
|---|---|---|---|---|---|---|---|---|---|
| 10 uV | -0.064 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | +0.000 | -0.000 | -0.000 |
| 31.6 uV | -0.064 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | +0.000 | +0.000 | -0.000 |
| 100 uV | -0.064 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | -0.000 | +0.000 | +0.000 |
| 316 uV | -0.064 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 |
| 1 mV | -0.064 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | -0.000 | +0.000 | -0.000 |
| 3.16 mV | -0.064 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | +0.000 |
| 10 mV | -0.066 | -0.011 | -0.002 | -0.000 | -0.000 | -0.000 | -0.000 | +0.000 | +0.000 |
| 31.6 mV | -0.080 | -0.016 | -0.004 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 |
| 100 mV | -0.109 | -0.028 | -0.009 | -0.001 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 |

![Model pulse-echo train, tt fit](plots/model_train.png)
