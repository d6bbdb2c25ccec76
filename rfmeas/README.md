# rfmeas

rfmeas turns the ngspice raw files of one bench run into figures. It runs as a bench's `post` script from the project root, reads the run folder given by `$SIGNOFF_DIR` (or `--dir`), and prints each figure as a `name = value` line. Other lines of its output are notes and are never of that form. When a file is truncated or garbled, or a measurement cannot be trusted, it prints the reason on stderr and exits with status 1, so the run gives no figure.

    python3 -m rfmeas sp --band 800 1000 --centre 900
    python3 -m rfmeas nf
    python3 -m rfmeas ip3 --centre 900
    python3 -m rfmeas power

Frequencies on the command line are in MHz and times in ns. The reader accepts binary and ascii raw files with any number of plots.

## Commands

| Command | Reads | Figures |
|---|---|---|
| `sp` | `sp_port1.raw`, `sp_port2.raw` | `s21_c_db`, `s21_min_db`, `s11_c_db`, `s11_max_db`, `f_peak_mhz`, `k_min`, `mu_min`, `s12_max_db`, `s22_max_db` |
| `nf` | `nf.raw` | `nf_db`, and `nf_lo_db`, `nf_hi_db` at the band edges |
| `ip3` | `ip3_low.raw`, `ip3_high.raw` | `iip3_dbm`, `im3_slope`, `fund_slope` |
| `power` | `power.raw` | `p_lb_mw`, `p_hb_mw`, `p_mw` |

`python3 -m rfmeas COMMAND --help` lists the options of each command.

## What the decks must save

| Command | Vectors | Notes |
|---|---|---|
| `sp` | `v(rfin)`, `v(rfout)`, `i(vsense1)`, `i(vsense2)` | Each sense source carries the current into the DUT. Each file holds the AC plots of one drive, and both drives cover the same points. |
| `nf` | the `noise1` plot with every contribution | The noise command needs its points-per-summary argument. The source resistor is `rport1` and the load `rport2`. The sweep holds the centre alone, or the lower edge, centre and upper edge (`lin 3`). |
| `ip3` | `v(p1)`, `v(rfout)` | `p1` is the open-circuit voltage of the two-tone source. |
| `power` | `v(vdd)`, `i(vdd)`, `v(band)` | The band pin is held low and high in turn after the supply ramp. |

## Measurements

**S-parameters.** Incident and reflected waves are formed at both ports of both drives, and S = B A^-1 at every frequency, so neither drive needs the idle port matched. The plots of a drive are merged into one sorted sweep. Band figures cover the band including its edges, and the sweep must have points at both edges and at the centre. `k_min` and `mu_min` are taken over the whole sweep (10 MHz to 10 GHz unless `--span` says otherwise). `f_peak_mhz` is the greatest |S21| of the whole sweep, refined by a parabola through its neighbours, which must lie 2 MHz apart or closer. When |S12| exceeds |S21| at the centre, the ports are taken to be swapped and the command fails.

**Noise figure.** The IEEE definition is used, with the source at 290 K. The deck runs every resistor, the source included, at the corner temperature. rfmeas scales the source's own contribution to 290 K with the run temperature (`$SIGNOFF_TEMP` or `--temp`) and leaves the load's contribution out, since the figure counts noise available at the output. Because the source is in series with the input, its input-referred density must equal 4kTR at the run temperature. rfmeas checks this to within 0.5 K and refuses a run whose source was simulated at another temperature (an instance `temp` or `dtemp`, or a wrong `--temp`). A run of one point gives `nf_db`. A run of three points gives `nf_db` at the middle one and `nf_lo_db` and `nf_hi_db` at the outer two, and the middle point must lie midway between them. Any other run needs `--freq` for the centre and `--edges` for the edge figures, and a frequency that the run lacks fails the command. Every point is checked as above. The contributors are listed at the centre by instance, largest first, as shares of the total output noise.

**IIP3.** The last 100 ns of each run are resampled to 4096 uniform points by a cubic spline and transformed. The window must start at least 20 ns into the run, and the solver's steps in it must be shorter than 1/16 of the upper tone's period. The drive must hold only the two tones. Input power is the available power of the 50 ohm source per tone, and output power is the power into the 50 ohm load. Each level's intercept is the lower of the two sides, and `iip3_dbm` is the lower of the two levels. The run is refused unless, on each side, the IM3 slope is 3 ± 0.3 and the fundamental slope 1 ± 0.1, and unless at both levels IM3 stands at least 20 dB above the empty bins at fc ± 20 MHz. The reported slopes are the means of the two sides.

**Power.** The interval of each band level after the supply ramp is found from `v(band)`. Supply power is averaged over the last 30% of each interval. Both halves of that stretch must agree to 1% in supply current, or the bias has not settled and the command fails.
