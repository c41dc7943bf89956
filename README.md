# ovamix

ovamix is the quadrature down-conversion mixer of a 2.45 GHz IEEE 802.15.4 low-IF receiver in IHP SG13G2. Eight NMOS switches sample the differential RF onto an I and a Q hold capacitor. They are driven by four LO phases of duty cycle just below 1/4, which a NAND gate and an inverter per phase make from a quadrature divide-by-two of a 4.9 GHz clock. No I switch is ever on together with a Q switch, so each hold capacitor sees the RF only through its own window and the core approaches the gain of an ideal sampler. A first-order active-RC filter of 20 dB follows each channel. All devices are sg13_lv transistors at 1.2 V, cap_cmim capacitors and rppd resistors.

```
 ckp,ckn ──► divider ──i,q,ib,qb──► shaper ──lo0..lo270──► switchquad ──hip,hin──► chfilter (I) ──► ifip,ifin
                                                              ▲          ──hqp,hqn──► chfilter (Q) ──► ifqp,ifqn
 rfp,rfn (500 ohm each leg, 0 V common mode) ─────────────────┘                          ▲
 ibias ──► bias ─────────────────────────────────────────────────────────────────────────┘
                 └──────── mixcore: shaper + switchquad + hold capacitors ────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| ckp, ckn | input | 4.9 GHz differential clock, 0 to vdd. The results hold for 25 ps edges (0 to 100 %) behind 100 ohm a pin, 50 % duty and no skew between ckp and ckn. Slower edges narrow the gap at 0.3 V, which becomes an overlap at 0.3 V at ss_cold with a clock from kit inverters, though the gates still cross below the switch threshold. A skew between ckp and ckn adds I/Q phase error. |
| rfp, rfn | input | RF at 2.45 GHz, DC-coupled, common mode 0 V |
| ibias | input | 20 uA reference current drawn by the pin |
| ifip, ifin | output | I channel, differential, common mode vdd/2. Each output drives 1 pF to ground and each pair 1 Mohm, the load of every bench. The OTA is compensated by this load capacitance, and with unloaded outputs both of its loops fall below the specification's 55 degrees of phase margin. |
| ifqp, ifqn | output | Q channel, differential, common mode vdd/2. The load and its phase margin are those of ifip and ifin. |

## Results

The figures below come from `signoff run signoff/ovamix.toml` in .ci/run on a fresh clone of e75f1f4 on 2026-12-24. mixcore is the extracted layout (capacitance only) and the divider, filters and bias are schematics, so a row marked "extracted" ran on the extracted core within a schematic chain; the rest ran on schematics. No block but mixcore is drawn, and the model is not built. The offsets and the phase error are the mean less and plus 3 sigma of their samples, as signoff prints them.

| Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Conversion gain to the hold capacitors, sync.conv_gain_db | -3.5 dB min | extracted | -0.96 | -0.82 | -0.90 | -1.07 |
| Gain to the outputs, sync.chain_gain_db | 16.5 dB min | extracted | 18.81 | 18.99 | 18.84 | 18.73 |
| Least LO gap at 0.3 V, sync.lo_gap_ps | 0 ps min | extracted | 3.84 | 2.51 | 6.62 | 3.88 |
| Duty at half swing, sync.duty | | extracted | 0.207 | 0.205 | 0.194 | 0.214 |
| Improvement over a 50 % LO, improve.improvement_db | 2 dB min | extracted | 12.46 | | | |
| I/Q phase error, 3 sigma of 20 samples, sync.iq_phase_err_deg | 3 deg max | extracted | -3.46 to 3.40 | | | |
| Least gap, mean less 3 sigma of the same samples, sync.lo_gap_ps | 0 ps min | extracted | -3.37 | | | |
| Offset I, 3 sigma of 12 samples about the mean, offset.offset_i_mv | 12 mV max | extracted | -2.1 to 4.3 | -3.5 to 5.2 | -2.8 to 4.5 | -1.8 to 4.6 |
| Offset Q, 3 sigma of 12 samples about the mean, offset.offset_q_mv | 12 mV max | extracted | -4.4 to 1.7 | -7.0 to 3.9 | -5.1 to 2.2 | -5.0 to 2.1 |
| OTA phase margin, differential, with 1 pF from each output to ground and 1 Mohm across each pair, ota.pm_dm_deg | 55 deg min | schematic | 77.7 | 73.8 | 75.9 | 79.2 |
| OTA phase margin, common mode, with 1 pF from each output to ground and 1 Mohm across each pair, ota.pm_cm_deg | 55 deg min | schematic | 74.0 | 74.9 | 74.8 | 73.1 |
| LO start from the ramp, startup.lo_start_ns | 150 ns max | extracted | 83.7 | 96.7 | 97.1 | 83.3 |
| Start-up, startup.settle_ns | 2000 ns max | extracted | 601 | 601 | 694 | 526 |
| Supply power, sync.power_mw | 4 mW max | extracted | 4.76 | | | |
| Filter gain, ota.filter_gain_i_db | 19.65 to 20.35 dB | schematic | 19.77 | 19.81 | 19.74 | 19.81 |
| Filter pole, ota.filter_pole_i_mhz | 2.1 to 3.9 MHz | schematic | 2.96 | 2.49 | 2.39 | 3.76 |
| Image rejection, model | 28 dB min | | not built | | | |
| Model against transistors, model | 0.5 dB max | | not built | | | |
| Noise figure, model, stretch | 12 dB max | | not built | | | |

The Q filter's gain and pole equal the I filter's. At tt the sync bench also gives a hold time constant of 49.4 ns (a sampler bandwidth of 3.22 MHz) and an image rejection of 63.0 dB without mismatch. Block bench power_split, outside CI on the same netlists (run build/runs/power4), gives 4.76 mW at tt: divider 1.08 mW, shaper and switch gates 3.02 mW, filters 0.63 mW and bias 0.02 mW. The drawn core, from `signoff run signoff/mixcore.toml` in the same CI run, passes DRC, LVS and extraction; it is 26,260 um2 with 619 fF of wiring, 6.3 and 6.4 fF of it on the RF nodes, and its own bench, fed by the divider cell, gives a gap of 3.86 ps at tt, 6.55 ps at ss_hot and 4.06 ps at ff_cold. The document LO chain gives the block figures of the divider and shaper and each block's share of the I/Q skew, Corner crossings gives the crossings, Measurement checks the fit against long runs and the offset of a mis-sized input device, and signoff/pending every open row with its reason.

## Use

`make sim` runs the sync bench on the whole circuit at the typical corner and prints its figures. `make gds` draws mixcore into build/gds/mixcore.gds. `make check` runs the measurement tests, draws mixcore, then runs `signoff run` on every configuration in signoff/ (ovamix, judged with the extracted mixcore and the other cells as schematics, and mixcore, with its DRC, LVS, extraction and own row), then prints the list of open items in signoff/pending. `make crossings` runs the crossings of the corner ranges outside CI, `make skew` the skew bench's 20 samples of each block's share of the I/Q skew at tt on the schematics, and `make fitcheck` the sync fit against runs of ten hold time constants at the four corners; their configurations, in sweeps/, are outside CI. `make offset-device` runs the offset bench at tt on a copy of the project with one OTA input device mis-sized. `make test` runs the tests alone. `.ci/run` installs what the checks use and calls `make check`.

The project needs `signoff`, its sign-off command, together with ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit file a block, and the top cell ovamix |
| layout | the script that draws mixcore with the kit's PCells from its netlists, and the one that draws its picture |
| sweeps | configurations run outside CI: block benches while designing, the crossings of the corner ranges, the skew shares and the fit check |
| benches | the ngspice decks that signoff runs; benches/blocks holds the block benches |
| ovamix | the measurement code that reads the decks' waveforms and prints figures |
| tests | tests of the measurement code, their inputs and the planted offset case in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | the LO chain, the corner crossings, the measurement checks, the design review table, the design failures and the layout pictures |
