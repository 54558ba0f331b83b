# intsplitsar

intsplitsar is a 10-bit, 1 MS/s successive-approximation ADC hard macro for a microcontroller on IHP SG13G2. It runs from the 1.2 V core rail (1.08 to 1.32 V) at -40 to 85 C, with a 16 MHz clock and a 1.0 V reference, and converts a 2 Vpp differential input at 0.5 V common mode.

The converter is split in two identical halves that sample the same input. Each half has its own differential capacitor DAC, bottom-plate switches, drivers and StrongARM comparator. One logic block, `sar_logic`, sequences both halves, assigns the 16 MSB units of each half by its own pseudorandom pointer, corrects each half's decisions through its weight table and averages the two results. The difference of the halves will drive an LMS loop that learns the weights in the background (not built yet).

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

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | 1.2 V rail of comparators, switches and drivers |
| vddd | supply | 1.2 V rail of `sar_logic` |
| vss | supply | ground |
| vref | supply | 1.0 V reference |
| vinp, vinn | analog input | 0 to 1.0 V each, 0.5 V common mode |
| clk | input | 16 MHz |
| rst_n | input | asynchronous reset, active low |
| cal_en | input | weight adaptation on when high (no effect until the LMS update is built) |
| dout[9:0] | output | offset binary, 512 at zero differential input |
| dout_valid | output | high for the clock in which dout is loaded, once in every conversion |

A conversion takes 16 clocks: four to track, eleven decisions and one spare. The code of a conversion is loaded at the rising edge that starts cycle 1 of the next conversion.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block; `intsplitsar.spice` is written by `scripts/netlist_top.py` |
| `rtl/` | `sar_logic` and its co-simulation wrapper `sar_cosim` |
| `benches/` | ngspice decks run by `signoff` |
| `scripts/` | sizing tables, the top-level netlister, set-up and the convert bench's figures |
| `tests/` | pytest tests, logic testbenches and their cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

## Use

Set-up on a fresh machine (Debian with the machine's EDA image, run as root from the repository):

```
bash scripts/setup.sh
make
```

Convert a DC input of 0.254 of full scale at the typical corner and print the code, its error and the power:

```
make convert VIN_FS=0.254
```

Run the tests, then `signoff run` on every configuration in `signoff/`:

```
make check
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at the typical, slow and fast corners, holds every figure to the locked limits in `signoff/intsplitsar.limits.toml`, and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each open row and each part of the specification not built yet, with its reason.

The sizing tables (gm/ID, switch resistance and inverter delay at each corner) are built by `make tables` into `build/tables/` and are not committed.
