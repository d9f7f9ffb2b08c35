# centerstep-dco

centerstep-dco is a self-calibrating LC digitally controlled oscillator for 2.30 to 2.50 GHz in SKY130, built for the phase path of a wideband polar transmitter (LTE 20 MHz). A complementary cross-coupled core drives a 2 nH tank. A six-bit binary channel bank sets the carrier, and two modulation banks move it: a coarse bank of 15 thermometer MIM units and a fine bank of 64 thermometer MOS-capacitor units. A scale word, the coarse step measured in fine steps, splits every modulation code between the two banks so that they join without a gap or an overlap. A start-up calibration measures the scale at channels 0, 32 and 63 by counting DCO/8 edges over 1 ms windows of the 26 MHz reference, and the scale of every other channel is interpolated from the three. A CML buffer, MIM-coupled to the tank, a CML divide-by-2 and a TSPC divide-by-4 give DCO/8 (ckv), which clocks the modulation mapper and the calibration's counter. The fine array is drawn in Magic and simulated from its extracted layout. The datasheet is `doc/datasheet.rst`.

```
  ibias  en
    |    |
 +--v----v-----+ bias_n +------------+   +----------+   +-----------+
 | tail_mirror |------->| cml_buffer |==>| cml_div2 |==>| tspc_div4 |--+--> ckv (DCO/8)
 +------+------+        +-----^------+   +----------+   +-----------+  |
        | tail      bufp/bufn |                                      |
 +------v------+ tankp, tankn | ref, en, cal_start --> +---------+     |
 |  dco_core   |==============+                        | cal_fsm |<----+
 +------+------+                                       +----+----+     |
        |                              ch_user[5:0] -->     | scale(ch),|
   tank | tank_inductor, tank_pad                      +----v------+   |
        +== channel_bank <-- ch[5:0] ------------------|  ch mux,  |<--+
        +== coarse_bank  <-- ct[14:0] -----------------|mod_mapper |<-- mod[9:0]
        +== fine_array   <-- ft[63:0] -----------------| (override)|
                                                       +-----------+
```

## 1. Status

The whole oscillator exists as transistors, and its logic (calibration and modulation mapper) runs in the whole-circuit testbench through ngspice's d_cosim. The fine array is drawn, passes DRC and LVS, and every bench that holds it simulates its extracted layout. A real-valued model of the oscillator takes its parameters from block runs at each corner, and the calibration runs on it in Icarus. The logic is placed and routed by the stock OpenROAD flow and meets timing at the slow and fast corners. Every binding row holds at the three locked corners, and both configurations end SIGNOFF PASS. The two missed stretch rows (supply pushing and full-code INL) stand in `signoff/pending` with their figures and reasons, which CI prints.

## 2. Results

The figures below come from the CI run of commit 57ceb65 (`bash .ci/run` in a clean clone with an empty HOME, which ended SIGNOFF PASS for the oscillator and for the drawn array). The CI run of commit f438870, whose only difference is the flow's thread count, gave the same figures. The fine array is simulated from its extracted layout (capacitance only) wherever a bench holds it, and every other block from its schematic with estimated wire loads. The full table, with every row's margin, is in section 5 of `doc/datasheet.rst`.

| Row | Limit | Worst | Range over the corners | Source |
|---|---|---|---|---|
| Lowest frequency, channel 63, banks at mid-scale | at most 2.30 GHz | 2.2549 GHz (ff_hot) | 2.1425 to 2.2549 GHz | transistors, fine array extracted |
| Highest frequency, channel 0, banks at mid-scale | at least 2.50 GHz | 2.5349 GHz (ss_cold) | 2.5349 to 2.5500 GHz | transistors, fine array extracted |
| Largest channel step in the band | at most 10 MHz | 7.72 MHz (ss_cold) | 5.31 to 7.72 MHz | transistors, fine array extracted |
| Modulation span, least over the 64 channel codes | at least 40 MHz | 45.29 MHz (ff_hot) | 45.29 to 52.01 MHz | transistors, fine array extracted |
| Fine step at the channels nearest 2.30 and 2.50 GHz | 100 to 300 kHz | 126.6 kHz (ss_cold) | 126.6 to 219.6 kHz | transistors, fine array extracted |
| Fine DNL, 12 mismatch samples a corner | at most 0.5 LSB | 0.163 LSB (ss_cold) | 0.039 to 0.163 LSB | fine array extracted |
| Enable to 90% of the final swing | at most 500 ns | 18.9 ns (ss_cold) | 5.7 to 18.9 ns | transistors, fine array extracted |
| Supply current | at most 6 mA at tt | 4.92 mA (tt) | | transistors, fine array extracted |
| Carrier at mid-scale codes, with the logic | 2.30 to 2.50 GHz at tt | 2.3541 GHz (tt) | | transistors with the logic in d_cosim |
| Tank frequency over ckv frequency, lowest and highest carrier | 7.99 to 8.01 | 8.0016 (tt) | 7.9997 to 8.0016 | transistors with the logic in d_cosim |
| Model against oscillator, nine modulation codes | at most 150 kHz | 91.2 kHz (ff_hot) | 24.4 to 91.2 kHz | model and transistors |
| Gain error after calibration, worst of 64 channels | at most 2% | 0.113% (ss_cold) | 0.047 to 0.113% | model with logic |
| Logic testbench, three corners' parameters | 0 failures | 0 | | logic with model |
| Unknown outputs after reset | 0 | 0 | | logic |
| Route violations of the logic | 0 | 0 | | flow |
| Worst slack of the routed logic, slow and fast corners | at least 0 ns | 0.025 ns (fast, hold) | | flow |
| Largest voltage across a 1.8 V transistor (own row) | at most 1.95 V | 1.926 V (ff_hot) | 1.752 to 1.926 V | transistors, fine array extracted |
| Divider chain at the tank's own operating point, 12 mismatch samples (own row) | 7.99 to 8.01 | 7.9982 (ss_cold) | 7.9982 to 8.0000 | transistors |
| Reach above the centre code, channel 63 (own row) | at least 20 MHz | 20.99 MHz (ff_hot) | 20.99 to 26.40 MHz | transistors with the logic in d_cosim |
| Reach below the centre code, channel 63 (own row) | at least 20 MHz | 23.75 MHz (tt) | 23.75 to 24.30 MHz | transistors with the logic in d_cosim |
| Full-code INL after calibration (stretch, missed) | at most 1% | 1.31% (ss_cold) | 1.14 to 1.31% | model with logic |
| Supply pushing at mid-scale codes (stretch, missed) | at most 5 MHz/V | 90.6 MHz/V (ff_hot) | 62.0 to 90.6 MHz/V | transistors, fine array extracted |

The routed logic's worst setup slack is 0.037 ns at the slow corner (ss, -40 C, 1.60 V) and 1.482 ns at the fast one, and its worst hold slack 0.129 and 0.025 ns, with a 5% derate, ckv at 340 MHz and ref at 26 MHz. The scale(ch) engine runs on the reference, and the modulation mapper is pipelined over eight ckv stages, so its bank lines follow mod by eight ckv periods (design notes 6.14 to 6.16).

The full-code INL is set by the tank, not by the joins. The carrier follows 1/sqrt(C), which bows about 0.6 MHz from the end-point line over the 58 MHz range at channel 32, while the joins add about 30 kHz. The planted faults are all caught: a TSPC stage on the wrong clock by the divider row, a coarse unit drawn with smaller MIMs by the gain-error row, the scale formula replaced by the plain count ratio by the logic testbench, and a unit's thermometer line on its neighbour's track by LVS.

## 3. Layout

The fine array is drawn by one Magic script (`layout/fine_array.tcl`) from the PDK's device generators and measures 73 x 51 um. The 64 units sit in the inner 8 x 8 of a 10 x 10 grid inside a ring of 36 dummies, in a common-centroid thermometer order: codes 2k and 2k+1 are placed point-symmetric about the centre, nearest first. Every other column is mirrored so that facing rails carry the same net, and the right half mirrors the left with tankp and tankn swapped. The CI run of commit 57ceb65 found no DRC error (Magic and the PDK's KLayout deck) and an LVS match. The extracted netlist carries 99.5 and 100.0 fF of wiring on tankp and tankn (read from the extraction of commit d178079, whose layout script is unchanged since). The GDS is built by `make layout` and never committed.

![Fine array layout](doc/fine_array_layout.png)

The picture is generated by `make doc/fine_array_layout.png`.

## 4. Crossed corners and mismatch

Each block's shortest bench was run outside CI at eight crossings of the specification's ranges (`make crossed`, circuits of commit b63aa08, 44.7 CPU minutes, record in `doc/crossed.rst`). The crossings are slow at 1.89 V and -20 C (ss_cold_hv), slow and hot (ss_hot), slow and cold with low passives (ss_cold_rclow), fast and hot at 1.71 V (ff_hot_lv), fast and cold (ff_cold), fast and hot with high passives (ff_hot_rchigh), and sf and fs at typical conditions. Every row held at every crossing. The tightest figures are listed below beside the worst of the locked corners.

| Figure | Limit | Worst crossing | Worst locked corner |
|---|---|---|---|
| Highest frequency, channel 0 | at least 2.50 GHz | 2.5124 GHz (ff_hot_rchigh) | 2.5349 GHz (ss_cold) |
| Lowest frequency, channel 63 | at most 2.30 GHz | 2.2752 GHz (ss_cold_rclow) | 2.2549 GHz (ff_hot) |
| Largest channel step | at most 10 MHz | 7.71 MHz (ff_hot_rchigh) | 7.72 MHz (ss_cold) |
| Largest voltage across a 1.8 V transistor | at most 1.95 V | 1.938 V (ss_cold_hv) | 1.926 V (ff_hot) |
| Divider chain, no mismatch | 7.99 to 8.01 | 7.9984 (ss_hot) | 7.9982 (ss_cold, with mismatch) |
| Fine DNL, no mismatch | at most 0.5 LSB | 0.143 LSB (ss_hot) | 0.085 LSB (ss_cold) |

The core's stack headroom at its balanced operating point, before the oscillation grows, is negative at ss_cold_rclow (-92 mV, as at ss_cold), ss_cold_hv (-17 mV) and ss_hot (-14 mV). The start-up bench shows that the core starts at ss_cold, in 18.9 ns. It was not run at the crossings.

The kit's MIM model draws mismatch in ngspice (0.13 to 0.22% for the coarse unit's MIM in 12 samples), and so does the switch. With 12 fixed-seed samples a corner (`make mismatch`, commit b63aa08, 38.0 CPU minutes, record in `doc/mismatch.rst`), a coarse unit deviates from its bank's mean by 0.015 to 0.051 fine steps (sigma within a sample) and by 0.099 fine steps at most. The joins between the banks are listed below in fine steps, a gap positive and an overlap negative.

| Corner | Calibrated scale | Joins with the default scale 21.30 | Joins with the calibrated scale |
|---|---|---|---|
| tt | 20.77 to 20.91 | -1.41 to -0.07 | -0.41 to +0.91 |
| ss_cold | 29.55 to 29.78 | +7.35 to +8.85 | -0.60 to +0.81 |
| ff_hot | 14.73 to 14.81 | -7.41 to -6.18 | -0.34 to +0.88 |

A calibration of the whole banks removes the gaps and overlaps of up to 8.9 fine steps that a fixed scale leaves. What remains, up to 0.9 of a fine step, comes from the mapper's whole fine count and from the first fine units that each join trades, which differ from the mean of all 64.

The fine DNL at the least and the largest tank swing (`make dnl-swing`, commit 0700818, 27.3 CPU minutes, record in `doc/dnl_swing.rst`) is 0.190 LSB at worst, at ss_cold and the least swing (0.390 V a side at 0.585 V) with 12 samples. The tank's swing and common mode at both ends of the band are recorded in `doc/tank_swing.rst` (`make tank-swing`, commit b63aa08, 14.1 CPU minutes). With the common mode that goes with each swing, the fine step falls by 0.4% (ss_cold) to 6.5% (ff_hot) from the least swing to the largest.

## 5. Ports

The ports of the top cell, `circuits/dco.spice`, are listed below. Testbenches drive every digital input through 1 kohm with 50 ps edges.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -20 to 85 C |
| ibias | input | bias current, 100 uA drawn out of the pin |
| en | input | enable, active high |
| ch[5:0] | input | channel code, binary, code 63 is the lowest frequency |
| ct[14:0], ft[63:0] | input | coarse and fine thermometer lines, driven by the logic; high adds capacitance |
| bufp, bufn | output | CML buffer output, loaded by the divide-by-2 |
| ckv | output | DCO/8, CMOS from vss to vdd, 20 fF load |
| tankp, tankn | analog | tank nodes, brought out for testbench access only |

The logic's top, `rtl/dco_logic.sv`, holds the calibration (`rtl/cal_fsm.sv`) beside the modulation mapper (`rtl/mod_mapper.sv`). Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| refclk | input | 26 MHz reference (the IP's ref) |
| ckv | input | DCO/8 |
| rst_n | input | asynchronous reset, active low |
| en | input | enable; any low level aborts a calibration |
| cal_start | input | a rise requests a calibration, which runs while en is high |
| ch_user[5:0] | input | channel code from the user, asynchronous |
| mod[9:0] | input | signed modulation code in fine steps about the channel centre, on ckv; a positive code raises the frequency |
| ch[5:0] | output | channel code to the bank, ch_user except while calibrating |
| ct[14:0], ft[63:0] | output | thermometer lines, eight ckv cycles after mod; they hold for up to three cycles while a new threshold set arrives |
| cal_done, cal_error | output | calibration finished; result refused and the default scale kept |
| scale_low, scale_mid, scale_high | output | calibrated scales at channels 63, 32 and 0, unsigned Q6.6 |

The mapper places code 0 at the middle of the range, half of (15 x scale + 64) units, and saturates codes beyond either end. In the whole-circuit testbench the logic runs in d_cosim with cal_start low, so it passes the channel straight through and uses the default scale (21.3).

## 6. Building and testing

The project needs the tools below on the PATH. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Tool | Use |
|---|---|
| signoff | sign-off of every row, corner, drawn block and fault |
| ngspice 45 with d_cosim and Icarus support | circuit simulation |
| Icarus Verilog | the logic's d_cosim image, the logic and model testbenches |
| Magic, Netgen and KLayout | fine array layout, its DRC, LVS and extraction |
| Yosys and OpenROAD with the stock OpenROAD flow under $FLOW_HOME (default /opt/orfs/flow) | the logic's synthesis, placement, routing and timing |
| Python 3 with numpy, scipy and pytest (matplotlib for `make plots` only) | measurement scripts and their tests |
| SKY130 (sky130A) under $PDK_ROOT | device models and device generators |

Two commands do all the work:

```
make signoff    # builds the mapper, the bench wrappers and the GDS, then signs off every configuration
make test       # the measurement scripts' tests, the model's known-tone test and the mapper's testbench
```

CI runs `bash .ci/run`, which installs the Python packages, checks for the tools and the PDK, and calls `make check` (`make test`, then `make signoff`). The two configurations (`signoff/dco.toml` and `signoff/fine_array.toml`) run side by side.

The CI run of commit 57ceb65 took 22 minutes on 8 cores, against a budget of 30 minutes, with nothing else running on the machine. The shell's count for everything that CI started is 164.8 CPU minutes, of which the OpenROAD flow took 30.3 (its own count), which leaves about 134.5 CPU minutes for the simulations, the tests and the builds, against a budget of 200. The flow starts about 4 minutes in, once a slot is free, and finishes last, after 15.6 minutes on three threads beside the simulations; the planted faults then take 2.9 minutes. The CI run of commit f438870, the same benches with the flow on two threads, took 31 minutes and 210.8 CPU minutes, so the machine's speed moved the cost by about a quarter between the two runs. A last CI run, of commit d5f6577 (documents and whitespace after 57ceb65), took 23 minutes and 174.6 CPU minutes, of which the flow took 31.5, and gave the same figures. The table below lists, for each bench of the run of 57ceb65, the span from the first to the last file of each run, summed over its runs (`tools/bench_cost.py`). It stands for CPU time only where every run is one single-threaded process, so the flow's span is wall time on three threads and the logic bench's is the longest of its three Icarus runs.

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| dco | fine_dnl | 36 | 25.6 |
| dco | fine_step | 3 | 18.7 |
| dco | dco | 3 | 16.7 |
| dco | flow | 1 | 15.6 |
| dco | model | 3 | 11.5 |
| dco | startup | 3 | 10.3 |
| dco | divider | 72 | 10.2 |
| dco | planted faults | 3 | 7.8 |
| dco | span | 3 | 7.3 |
| dco | channel | 3 | 7.2 |
| dco | pushing | 3 | 6.5 |
| dco | cal | 3 | 6.1 |
| dco | logic | 1 | 3.9 |
| dco | voltages | 3 | 1.9 |
| fine_array | fine_dnl | 3 | 4.0 |
| fine_array | planted fault | 1 | 0.1 |
| all | | 144 | 153.4 |

Four sweeps run outside CI, each recording what `signoff sim` printed in its own document under `doc/`, failures included:

```
make tank-swing   # tank swing and common mode at both ends of the band
make dnl-swing    # fine DNL at the least and the largest tank swing
make crossed      # each block's shortest bench at eight crossed corners
make mismatch     # coarse units against the fine bank, 12 samples a corner
```

Two more targets write committed files. `make model-params` runs the cal bench at the three corners and records the model's parameters in `tests/cases/model_*.txt`, which the logic testbench reads. `make plots` renders the datasheet's curves in `doc/` from those runs and from the start-up and DNL benches.

## 7. Documents

The datasheet is `doc/datasheet.rst`. The design review table is in `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, are in `doc/design_notes.rst`. The sweeps' records are `doc/tank_swing.rst`, `doc/dnl_swing.rst`, `doc/crossed.rst` and `doc/mismatch.rst`.
