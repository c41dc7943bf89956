# ovamix

ovamix is the quadrature down-conversion mixer of a 2.45 GHz IEEE 802.15.4 low-IF receiver in IHP SG13G2. Eight NMOS switches sample the differential RF onto an I and a Q hold capacitor. They are driven by four LO phases of duty cycle just below 1/4, which NOR gates make from a quadrature divide-by-two of a 4.9 GHz clock. No I switch is ever on together with a Q switch, so each hold capacitor sees the RF only through its own window and the core approaches the gain of an ideal sampler. A first-order active-RC filter of 20 dB follows each channel. All devices are sg13_lv transistors at 1.2 V, cap_cmim capacitors and rppd resistors.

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
| ckp, ckn | input | 4.9 GHz differential clock, 0 to vdd |
| rfp, rfn | input | RF at 2.45 GHz, DC-coupled, common mode 0 V |
| ibias | input | 20 uA reference current drawn by the pin |
| ifip, ifin | output | I channel, differential, common mode vdd/2 |
| ifqp, ifqn | output | Q channel, differential, common mode vdd/2 |

## Results

RESULTS

## Use

`make sim` runs the sync bench on the whole circuit at the typical corner and prints its figures. `make check` runs the measurement tests, then `signoff run` on every configuration in signoff/, then prints the list of open items in signoff/pending. `make test` runs the tests alone. `.ci/run` installs what the checks use and calls `make check`.

The project needs `signoff`, its sign-off command, together with ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit file a block, and the top cell ovamix |
| benches | the ngspice decks that signoff runs |
| ovamix | the measurement code that reads the decks' waveforms and prints figures |
| tests | tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and the design failures |
