# Plots

| File | Content | Generator |
|---|---|---|
| `gmid_density_lvt.png` | gm/ID against ID/W of `nfet_01v8_lvt` and `pfet_01v8_lvt` at tt, ss and ff, two lengths each | `python3 -m sizing` (`sizing/plots.py`) |
| `ft_gmid_lvt.png` | fT against gm/ID of the same devices and lengths | `python3 -m sizing` (`sizing/plots.py`) |
| `frame_tt.png` | LNA input and load voltage through one frame at tt (extracted core) | `make frame` (`doc/plot_frame.py`) |
| `etaclamp_core.png` | the drawn core, LNA and limiter | `make layout`, then `python3 layout/plot_core.py build/gds/etaclamp_core.gds doc/plots/etaclamp_core.png` |
| `gain_corners.png` | gain from the echo EMF to the load at the five corners (extracted core) | `make plots` (`doc/plot_datasheet.py`) |
| `pulse_tt.png` | input, LNA output and load through one pulse and its echo at tt (extracted core) | `make plots` (`doc/plot_datasheet.py`) |
| `wake_tt.png` | `ready` and the 40 MHz tone at the load after enable at tt (extracted core) | `make plots` (`doc/plot_datasheet.py`) |
| `model_train.png` | a pulse-echo train on the model | `make model-records` (`model/records.py`) |
| `model_snr.png` | SNR against echo amplitude on the model at the five corners | `make model-records` (`model/records.py`) |
