# rfmeas

rfmeas turns the ngspice raw files of one bench run into figures. It runs as a bench's `post` script from the project root, reads the run folder given by `$SIGNOFF_DIR` (or `--dir`), and prints each figure as a `name = value` line. Other lines of its output are notes and are never of that form. When a file is truncated or garbled, or a measurement cannot be trusted, it prints the reason on stderr and exits with status 1, so the run gives no figure.

    python3 -m rfmeas sp --band 800 1000 --centre 900
    python3 -m rfmeas nf
    python3 -m rfmeas ip3 --centre 900
    python3 -m rfmeas power
    python3 -m rfmeas mode --lb 900 --hb 2000 --lft 766 --hft 1472
    python3 -m rfmeas stress --freq 900 --bank xcore_xtank_bk xcore_xtank_ml xcore_xtank_mh

Frequencies on the command line are in MHz and times in ns. The reader accepts binary and ascii raw files with any number of plots.

## Commands

| Command | Reads | Figures |
|---|---|---|
| `sp` | `sp_port1.raw`, `sp_port2.raw` | `s21_c_db`, `s21_min_db`, `s11_c_db`, `s11_max_db`, `f_peak_mhz`, `k_min`, `mu_min`, `s12_max_db`, `s22_max_db`; with `--band-only` the band's figures alone |
| `nf` | `nf.raw` | `nf_db`, and `nf_lo_db`, `nf_hi_db` at the band edges |
| `ip3` | `ip3_low.raw`, `ip3_high.raw` | `iip3_dbm`, `im3_slope`, `fund_slope` |
| `power` | `power.raw` | `p_lb_mw`, `p_hb_mw`, `p_mw` |
| `mode` | `mode.raw` | `t_powerup_us`, and for each mode (`lb`, `hb`, `lft`, `hft`) `t_settle_*_ns`, `t_switch_*_ns`, `s21_*_switch_db`, `s21_*_settled_db`, `ds21_*_db` |
| `stress` | `stress.raw`, `stress_devices.json` | `v_max_v`, `vds_max_v`, `vgs_max_v`, `vgd_max_v`, and `bank_min_v` when bank nets are given |

`python3 -m rfmeas COMMAND --help` lists the options of each command.

## What the decks must save

| Command | Vectors | Notes |
|---|---|---|
| `sp` | `v(rfin)`, `v(rfout)`, `i(vsense1)`, `i(vsense2)` | Each sense source carries the current into the DUT. Each file holds the AC plots of one drive, and both drives cover the same points. |
| `nf` | the `noise1` plot with every contribution | The noise command needs its points-per-summary argument. The source resistor is `rport1` and the load `rport2`. The sweep holds the centre alone, or the lower edge, centre and upper edge (`lin 3`). |
| `ip3` | `v(p1)`, `v(rfout)` | `p1` is the open-circuit voltage of the two-tone source. |
| `power` | `v(vdd)`, `i(vdd)`, `v(band)` | The band pin is held low and high in turn after the supply ramp. |
| `mode` | `v(vdd)`, `i(vdd)`, `v(band)`, `v(ft)`, `v(p1)`, `v(rfout)` | A mode is the pair of levels of band and ft. After the supply ramp the run enters each of the four modes at least once, and only one pin changes at each toggle. `p1` is the open-circuit voltage of the tone source, which is exactly zero outside its bursts, and each toggle is followed by at least three bursts at the new mode's centre. |
| `stress` | every net that the device list names, other than ground | The device list gives each MOS as its netlist name with its drain, gate and source nets, and the vector of each net (`0` for ground). The stress bench writes it from the extracted netlist. |

## Measurements

**S-parameters.** Incident and reflected waves are formed at both ports of both drives, and S = B A^-1 at every frequency, so neither drive needs the idle port matched. The plots of a drive are merged into one sorted sweep. Band figures cover the band including its edges, and the sweep must have points at both edges and at the centre. `k_min` and `mu_min` are taken over the whole sweep (10 MHz to 10 GHz unless `--span` says otherwise). `f_peak_mhz` is the greatest |S21| of the whole sweep, refined by a parabola through its neighbours, which must lie 2 MHz apart or closer. When |S12| exceeds |S21| at the centre, the ports are taken to be swapped and the command fails.

With `--band-only` the sweep need only cover the band, and `f_peak_mhz`, `k_min` and `mu_min` are not printed, since they belong to the whole sweep. The mismatch rows read such a run, which leaves out the decade sweep.

**Noise figure.** The IEEE definition is used, with the source at 290 K. The deck runs every resistor, the source included, at the corner temperature. rfmeas scales the source's own contribution to 290 K with the run temperature (`$SIGNOFF_TEMP` or `--temp`) and leaves the load's contribution out, since the figure counts noise available at the output. Because the source is in series with the input, its input-referred density must equal 4kTR at the run temperature. rfmeas checks this to within 0.5 K and refuses a run whose source was simulated at another temperature (an instance `temp` or `dtemp`, or a wrong `--temp`). A run of one point gives `nf_db`. A run of three points gives `nf_db` at the middle one and `nf_lo_db` and `nf_hi_db` at the outer two, and the middle point must lie midway between them. Any other run needs `--freq` for the centre and `--edges` for the edge figures, and a frequency that the run lacks fails the command. Every point is checked as above. The contributors are listed at the centre by instance, largest first, as shares of the total output noise.

**IIP3.** The last 100 ns of each run are resampled to 4096 uniform points by a cubic spline and transformed. The window must start at least 20 ns into the run, and the solver's steps in it must be shorter than 1/16 of the upper tone's period. The drive must hold only the two tones. Input power is the available power of the 50 ohm source per tone, and output power is the power into the 50 ohm load. Each level's intercept is the lower of the two sides, and `iip3_dbm` is the lower of the two levels. The run is refused unless, on each side, the IM3 slope is 3 ± 0.3 and the fundamental slope 1 ± 0.1, and unless at both levels IM3 stands at least 20 dB above the empty bins at fc ± 20 MHz. The reported slopes are the means of the two sides.

**Power.** The interval of each band level after the supply ramp is found from `v(band)`. Supply power is averaged over the last 30% of each interval. Both halves of that stretch must agree to 1% in supply current, or the bias has not settled and the command fails.

**Band toggles.** The supply ramp starts where a line through its 10% and 90% crossings reaches zero, and each toggle is the band pin's crossing of half the supply. The supply current is first averaged over a running 10 ns, which holds whole cycles of both band-centre tones, so the tone bursts leave no ripple in it. Every stretch (ramp to first toggle, toggle to toggle, last toggle to the end of the run) ends 20 ns short of the next toggle. Its final current is the mean over its last 20%, and its settling time is the last moment, counted from the ramp start or the toggle, at which the averaged current lies more than 1% from that mean. A stretch whose last 20% drifts by more than a quarter of the tolerance, or has not settled before it begins, is refused. `t_powerup_us` is the power-up stretch's settling time.

In each burst, the last 10 ns are resampled to 1024 points by a cubic through the solver's points (none after the burst's last non-zero sample), and the tone at the band's centre is fitted by least squares together with an offset and a linear drift. The drive must leave a residual under 0.1% of its amplitude, and the solver's steps in the window must be no longer than 1/16 of the tone's period. S21 is twice the output phasor over the source phasor. After each toggle, the first burst gives `s21_*_switch_db` and its window's start after the toggle `t_switch_*_ns`, and the last burst gives `s21_*_settled_db`. The last two bursts must start after the supply has settled and agree to 0.05 dB, or S21 has not settled and the run is refused. `ds21_*_db` is the magnitude of the difference. Where a band is entered more than once, the toggle with the greatest `ds21_*_db` supplies the S21 figures, and the longest settling time and switch time are reported.

**Device voltages.** The judged window is the last whole number of tone periods nearest to 5 ns (`--window`), and the same number of periods before it forms a second window. Solver steps in both must be no longer than 1/32 of the tone's period. For every MOS, the largest |VDS|, |VGS| and |VGD| over the window are taken, each refined by a parabola through the solver's points on either side of the greatest sample, so a crest that falls between points is not read low. The largest over every MOS of each pair gives `vds_max_v`, `vgs_max_v` and `vgd_max_v`, and the largest of the three gives `v_max_v`. `bank_min_v` is the lowest voltage of any of the given bank nets against ground, refined in the same way. Every figure of the window before must agree with the judged one to 1 mV (`--settled`), or the run has not settled and is refused. A net without a vector in the device list or in the raw file, an empty or garbled device list, and a run too short for both windows also fail. The log names the device and the terminal pair of each figure (with drain and source as the netlist orders them), the five worst devices with distinct nets, and the lowest voltage of each bank net.
