# SNR against echo amplitude on the model

Written by `make model-records`. Every figure here comes from the Python model (`model/`), fitted by the `model` bench at each corner named (tt from `model_tt.json`, ss from `model_ss.json`, ff from `model_ff.json`, sf from `model_sf.json`, fs from `model_fs.json`), with `etaclamp_core` extracted. None is a transistor run.

The SNR is the SNR of the specification: the echo's peak at the load over the rms noise at the load from 10 to 120 MHz. The peak is the 40 MHz amplitude of a steady tone of the given EMF amplitude through the model, limiter included, so for small echoes it is |G(40 MHz)| times the amplitude. The noise is the model's density, fitted to the blocks' `.noise` runs, integrated over the band.

| Corner (model) | Gain at 40 MHz (dB) | Noise at the load (uV rms) | EMF-referred noise at 40 MHz (nV/rtHz) | SNR at 1 mV (dB) | Echo for 18 dB (uV) | 1 dB compression (mV) | SNR at 100 mV (dB) |
|---|---|---|---|---|---|---|---|
| tt | 4.85 | 84.0 | 4.56 | 26.4 | 382 | over 100 | 65.8 |
| ss | 4.98 | 91.0 | 4.97 | 25.8 | 408 | over 100 | 65.5 |
| ff | 3.83 | 80.7 | 4.89 | 25.7 | 413 | 86 | 64.5 |
| sf | 3.91 | 94.8 | 5.83 | 24.4 | 481 | over 100 | 63.8 |
| fs | 3.63 | 91.7 | 5.80 | 24.4 | 480 | 51 | 62.4 |

![Model SNR against echo amplitude](plots/model_snr.png)
