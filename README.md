# Azorx

Azorx is receiver IP for the electrical side of a short-reach 850 nm optical module. It takes the photocurrent of an external PIN diode at 10 Gb/s NRZ and delivers a 64-bit word at 156.25 MHz, on IHP SG13G2, with npn13G2 HBTs on a 2.5 V supply and 1.2 V CMOS for bias, trim and demultiplexing. The front end is a nested-feedback TIA: an active inner loop around a cascoded HBT gain stage, inside a passive resistive outer loop, so the lane keeps its bandwidth without shunt-peaking inductors.

This release is the whole lane in SPICE, every block of its data path as first-cut transistors. Nothing is drawn yet.

## Block diagram

```
 bench                          chip (this IP)
 PIN diode -- 0.6 nH -- pad_esd --+
 (220 fF, 9 GHz)                  |
                         tia (nested, cascoded) -- lim_input -- lim_stage -- lim_stage --+  LP/LN
          dummy MIM (in tia) ----+   ^   (dummy half low-passed)                         |
                                     | dcr_dac (9 b, 6 LSB thermometer)                   v
                                              8 x latch (D0..D3 on phases 0,2,4,6; E0..E3 on 1,3,5,7)
 ring_stage x4 (8 phases) -- clk_buf x8 ----------^          |                   |
     ^  ring_tune (band, integral) <-- alex_pd x4 (proportional) <---------------+
     |                                        8 x cml2cmos -- 8 x demux8 (TSPC) -- 32 data + 32 edge bits
     |         2 x cml2cmos (phases 2, 6) -- clk_div (Johnson /8, /2) --^           @ clk_word
     +--- band, integral, DAC codes (from the model; the logic is not built yet)
 bias (PTAT, IB0..IB11) feeds every IB input
```

The leaf blocks are one subcircuit each in `cells/`. The levels above them (`rx_front`, `ring`, `demux8`, `clk_div`, `lane`) are in `lane/`. Block levels and bias assignments are in [doc/interfaces.rst](doc/interfaces.rst). Two departures from the plan's ports: `clk_div` has a phase-2 input and a phase-2 copy of clk_word (CK2, CKW2), so that each demultiplexer bank is clocked from its own group's phase, and the demultiplexer and divider use three small CMOS cells of their own (`cmos_inv`, `cmos_buf`, `cmos_oai21`).

## Results

Every figure comes from the schematic (no layout is extracted yet) and names the bench and corner of its run.

| figure | value | run | status |
|---|---|---|---|
| PRBS7 bit errors, 127 bits after a 16-bit preamble, 50 uApp | see below | lane, typ, schematic | pending |
| TIA transimpedance at 100 MHz | 61.2 dBohm (slow_hot), 61.3 (slow_cold), 60.6 (typ) | tia_ac, schematic | met on the schematic; the row asks for the extracted TIA |
| TIA bandwidth | 6.07 GHz (slow_hot), 6.58 (slow_cold), 7.95 (typ) | tia_ac, schematic | met on the schematic; the row asks for the extracted TIA |
| input-referred noise to 7.5 GHz | 1.46 uA (slow_hot), 1.17 (typ) | noise, schematic | met at the corners run |
| ring at 2.500 GHz | band 5, integral 787 | ring_freq, typ, schematic | |
| proportional step | +28.7 / -29.0 MHz a vote | ring_freq, typ, schematic | |
| limiter chain gain and bandwidth | 28.1 dB, 12.9 GHz | lim_ac, typ, schematic | |
| DAC step near codes 32 to 51 | 1.488 uA | dac_dc, typ, schematic | |

The lane rows, the model rows, the offset, loss-of-signal, logic and flow rows are open, each with its reason in `signoff/pending`.

## Using it

Two commands set up and run everything on a fresh machine:

```
make lane     # the transistor lane at the typical corner: bit errors and bits checked
make test     # the project's tests, then signoff on each configuration in signoff/
```

Other targets: `make sim BENCH=tia_ac CORNER=slow_hot` runs one bench at one corner, `make pytest` the measurement tests, `make plots` the plots in `doc/img/`, `make dac` rewrites the DAC's netlist from its generator.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off tool installed on the machine. `signoff run signoff/azorx.toml` runs every bench at the locked corners and judges each figure against the specification. Only its last line SIGNOFF PASS means signed off. While rows stand in `signoff/pending`, CI ends with SIGNOFF OPEN.
