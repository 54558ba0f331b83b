# intsplitsar

intsplitsar is a 10-bit, 1 MS/s successive-approximation ADC hard macro for a microcontroller on IHP SG13G2. It runs from the 1.2 V core rail (1.08 to 1.32 V) at -40 to 85 C, with a 16 MHz clock and a 1.0 V reference, and converts a 2 Vpp differential input at 0.5 V common mode.

The converter is split in two identical halves that sample the same input. Each half has its own differential capacitor DAC, bottom-plate switches, drivers and StrongARM comparator. One logic block, `sar_logic`, sequences both halves, assigns the 16 MSB units of each half by its own pseudorandom pointer, corrects each half's decisions through its weight table and averages the two results. The difference of the halves will drive an LMS loop that learns the weights in the background (not built yet). One half's comparator and the 32 MSB units of its two DACs are drawn, and their extracted netlists stand in both halves of the simulated converter.

```
      vinp, vinn
          |
    +-----+----------------------+
    |                            |
 +--v-----------------+   +------v-------------+
 | half A             |   | half B             |
 |  msb_array         |   |  msb_array         |
 |  lsb_array         |   |  lsb_array         |
 |  bottom_switch x48 |   |  bottom_switch x48 |
 |  top_switch        |   |  top_switch        |
 |  driver            |   |  driver            |
 |  comparator        |   |  comparator        |
 +--^--------+--------+   +--^--------+--------+
    | 115    | outp, outn    | 115    | outp, outn
 +--+--------v---------------+--------v--------+
 | sar_logic: sequencer, pointers, weight       |
 | tables, correction, average                  |
 +----------------------------------------------+
   clk, rst_n, cal_en            dout[9:0], dout_valid

 vcm_gen makes vcm from vref for both top switches; vref has 10 pF of decoupling.
```

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and estimated wire loads), with the logic co-simulated through `d_cosim` where it acts. Each was made by `signoff sim signoff/intsplitsar.toml BENCH --corner CORNER`, with the `vin_fs` points of the row. `.ci/run` in a fresh clone of commit f94fc39 (27 minutes on 8 cores) ran `signoff run` whole and gave the same figures for every bound row, with the verdict SIGNOFF OPEN: every item that failed is on the pending list. Corners: tt_1p20V_27C (typical), ss_1p08V_m40C (slow), ff_1p32V_85C (fast).

| Row | Bench | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| conversion_typical, conversion: worst of six DC inputs, nominal weights | convert | 3 LSB | 1.20 | 1.07 | 1.05 | met |
| power: supply plus reference, 1 MS/s | convert | 40 uW | 16.4 | 14.5 (reported) | 22.6 (reported) | met |
| settling: full-scale step, 250 ns | settle | 0.5 LSB | | 0.00015 | | met |
| comparator_delay: 0.5 mV beyond the trip point, worst of 30 samples | comparator | 12 ns | 0.64 (reported) | 1.07 | | met on the schematic, layout not drawn |
| model_agreement | convert | 1 LSB | | | | open, no model yet |
| inl_random, inl_sine, sndr | model | 1 LSB, 57 dB | | | | open, no model yet |
| logic_bench: failures of the self-checking bench | logic | 0 | 0 of 344,030 checks | | | met |
| logic_reset: unknown outputs after reset in Icarus | reset | 0 | 0 of 1,281 samples | | | met |
| logic_route and the four slack rows | flow | 0, 0 ns | | | | open, flow not run yet |

Codes of the convert bench (second conversion, `dout` against 512 x (1 + vin_fs)):

| vin_fs | Ideal | Typical | Slow | Fast |
|---|---|---|---|---|
| -0.9 | 51.2 | 51 | 52 | 52 |
| -0.494 | 259.1 | 259 | 259 | 260 |
| -0.254 | 382.0 | 383 | 383 | 383 |
| 0.254 | 642.0 | 642 | 642 | 642 |
| 0.494 | 764.9 | 766 | 766 | 765 |
| 0.9 | 972.8 | 974 | 973 | 973 |

Figures reported against the plan's budgets, not bound by a row:

| Figure | Budget | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| comparator input-referred noise, estimated from `.noise` | 300 uV at slow | 281 uV | 206 uV | 358 uV | comparator_noise |
| comparator offset, rms of the 30 trip-point magnitudes | 5 mV sigma | 2.8 mV (largest 5.4) | | | comparator |
| comparator energy a decision | 0.5 pJ | 0.24 pJ | | | comparator |
| DAC movement over the last 10 ns before decision 2 is compared, worst of six inputs | 8 Cu of residue | 0.002 Cu | 0.001 Cu | 0.002 Cu | convert |

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's density from `.noise` in its integration phase is multiplied by the bandwidth of its measured integration window. At the fast corner the window is shorter and the estimate exceeds the budget, which is set at slow.

The pins, timing and operating conditions are in the datasheet, `doc/datasheet.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block; `intsplitsar.spice` is written by `scripts/netlist_top.py` |
| `rtl/` | `sar_logic` and its co-simulation wrapper `sar_cosim` |
| `layout/` | `core.py`, which draws the comparator and the MSB array into `build/layout/` |
| `benches/` | ngspice decks run by `signoff` |
| `scripts/` | sizing tables, the top-level netlister, set-up, the benches' figure scripts and the sweeps |
| `tests/` | pytest tests, logic testbenches, planted faults and their cases |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the configuration of the crossed corners, used by `make crossed` and never in CI |
| `doc/` | datasheet, design review, design notes, sweep tables and layout pictures |

## Use

Set-up on a fresh machine (Debian with the machine's EDA image, run as root from the repository), then the tables, the co-simulation library and the layout:

```
bash scripts/setup.sh
make
```

Convert a DC input of 0.254 of full scale at the typical corner and print the code, its error and the power (about 5 minutes on one core):

```
make convert VIN_FS=0.254
```

Run the tests, then `signoff run` on every configuration in `signoff/` (about 30 minutes on 8 cores):

```
make check
```

Sweeps kept out of CI write their tables into `doc/`. `make crossed` runs each block's shortest bench at the crossings of the specification's ranges (`doc/crossed_corners.rst`, about 30 minutes on 3 cores), and `make mismatch` runs 200 comparator samples at slow and 8 converter samples at typical (`doc/mismatch.rst`, about 22 minutes on 5 cores). `make layout-png` redraws the layout pictures in `doc/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at the typical, slow and fast corners, holds every figure to the locked limits in `signoff/intsplitsar.limits.toml` and to the project's own rows, checks DRC, LVS and the extracted netlist of the drawn cells, and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each open row and each part of the specification not built yet, with its reason.

The sizing tables (gm/ID, switch resistance and inverter delay at each corner) are built by `make tables` into `build/tables/` and are not committed.
