# murtileadpll

murtileadpll is a per-tile all-digital PLL for a many-core accelerator, on ASAP7 low-threshold
FinFETs. It multiplies a 250 MHz reference by an integer N of 8 to 16 to give 2.0 to 4.0 GHz in
250 MHz steps, and drives a four-leaf clock spine. The oscillator is a cascaded DCO: a coarse line of
multiplexed delay cells sets the band, and a 5-bit bank of switched NAND-gate loads sets the fine
code. The coarse-to-fine crossing is calibrated on chip. A pruned replica DCO, a divide-by-16 copy
of the feedback divider and the loop's own bang-bang detector find the fine code (Step) that makes
each band crossing monotone and small. The replica is then powered down.

The analog blocks are hand-written SPICE subcircuits under `circuits/`, the logic is synthesisable
SystemVerilog under `rtl/`, and the loop model is C++ around the Verilated logic under `model/`.
This is a pre-layout design on predictive models. The datasheet is `doc/datasheet.rst`.

```
 ref_in -> refrx -- ref -----------------------------------> logic clock
                     |
                     v             early       +-------+  coarse_t[30:0] fine[4:0] dco_en
 fb ----------> +----------+ ----------------> | logic | --------------------------------+
 rep_div -----> |   bbpd   |                   |  (SV) | - rep_en rep_fine[4:0] cal_mode |
                | mux + SA |                   +-------+ - n_sel div_rst out_en          |
                +----------+                                                             v
 dco_replica (band K+1, x) - rep_clk -> div16 -> rep_div       dco - dco_clk -+-> mmd (N = 8..16) -> fb
                                                                              +-> spine -> leaf[3:0]
```

## Results

RESULTS_TABLE

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the
OSDI BSIM-CMG model, Icarus Verilog 13, Verilator 5, Yosys, g++ and GNU make, with the ASAP7 kit
under `$PDK_ROOT/asap7`. Python 3 with NumPy, pytest and Matplotlib comes from Debian's packages,
which `.ci/run` installs.

`signoff run signoff/adpll.toml` judges every row of the specification at the typical, slow and
fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`, each with its reason.

## Use

Set-up and build (Verilated logic, the model, the logic benches, the cosimulation images):

    make

Tests (the unit tests, then `signoff run` whole, then the open items):

    make test
