# Plots

| File | Content | Generator |
|---|---|---|
| `gmid_density_lvt.png` | gm/ID against ID/W of `nfet_01v8_lvt` and `pfet_01v8_lvt` at tt, ss and ff, two lengths each | `python3 -m sizing` (`sizing/plots.py`) |
| `ft_gmid_lvt.png` | fT against gm/ID of the same devices and lengths | `python3 -m sizing` (`sizing/plots.py`) |
| `frame_tt.png` | LNA input and load voltage through one frame at tt (extracted core) | `make frame` (`doc/plot_frame.py`) |
| `etaclamp_core.png` | the drawn core, LNA and limiter | `make layout`, then `python3 layout/plot_core.py build/gds/etaclamp_core.gds doc/plots/etaclamp_core.png` |
