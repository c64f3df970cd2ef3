# Druvane

Druvane is a low-capacitance pad protection macro for the 1.8 V SerDes pads of a network switch
chip on SKY130. It clamps positive pad-to-VSS (PS mode) discharges with a double-triggered SCR.
An RC detector on the supply drives a three-stage driver, which turns on a PMOS that pushes
current into the SCR's P-well and an NMOS that pulls current out of its N-well, so both bipolars
of the SCR turn on together. Two P+/N-well diodes in series with the SCR raise the holding voltage,
and a pad-to-VDD diode charges the floating rail that powers the detector in PS mode. The SCR is a
Verilog-A compact model compiled with OpenVAF, and every other device is a kit device.

```
           +------------------ d_up (P+/N-well) ------------------ vdd
           |                                                        |
  pad -----+---- d1 ---- n1 ---- d2 ---- anode                r_det (res_high_po)
           |                              |                        |
           +--- d_dn (N+/P-well) -- vss   |  SCR model      det ---+--- c_det (cap_mim_m3_1) --- vss
                                          |  a  nt  pt  k          |
                                          +--+   |   |   +-- vss   inv1 -> inv2 -> inv3
                                                 |   |
                             m_sink (nfet) ------+   +------ m_source (pfet) from vdd
                             gate = ngate                    gate = pgate
```

## Results

Every figure below comes from the schematic (kit devices, the SCR model and the discharge-path
estimates of `druvane_clamp`), simulated by `signoff run signoff/druvane.toml` or, for the
VDD-floating rows, by `make ps-rows`. No layout is drawn yet, so no figure comes from an
extracted netlist. The HBM pulse has a 2 ns rise and a 1.33 A peak.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| peak pad voltage, 2 kV HBM | at most 5.5 V | 5.22 V | 5.37 V | 5.01 V | make ps-rows |
| SCR latched under HBM (smaller collector current) | at least 100 mA | 1247 mA | 1217 mA | 1261 mA | make ps-rows |
| turn-on, pad below 3.3 V | at most 15 ns | 0 ns | 0 ns | 0 ns | make ps-rows |
| holding voltage at 105 C | at least 2.3 V | 1.93 V | 1.93 V | 1.93 V | make ps-rows (unmet) |
| pad capacitance at 0.9 V, 1 GHz | at most 250 fF | 163 fF | 175 fF | 151 fF | signoff run |
| quiescent current, 27 C | at most 200 nA | 4.5 nA | | | signoff run |

The false-trigger rows are judged at ss_cold and ff_hot over 40 fixed-seed mismatch samples with
VDD at 1.98 V. The worst sample of each, from `signoff run`:

| stimulus | trigger current (limit 100 uA) | SCR current (limit 1 mA) |
|---|---|---|
| 500 mV supply step, 2 ns edges | 6.3 uA (ss_cold) | 1.7e-4 mA (ff_hot) |
| 1 us power-up ramp | 27.2 uA (ff_hot) | 1.7e-6 mA (ff_hot) |
| 1 GHz pad data, 50 ps edges | 11.7 uA (ff_hot) | 0.041 mA (ff_hot) |

Open items, with their reasons and best figures, are listed in `signoff/pending`, which CI prints.
The holding row is unmet and the string's vertical PNPs, which the gated benches omit, leave the
pad at 8.7 V after an HBM discharge in `make pnp-run`. The datasheet (`doc/datasheet.md`) gives
the rest.

## Pins

| pin | direction | description |
|---|---|---|
| pad | inout | the protected SerDes pad |
| vdd | supply | 1.62 to 1.98 V I/O supply, which floats in PS mode |
| vss | supply | ground and substrate |

## Use

The main job simulates a 2 kV HBM discharge at the typical corner and prints the peak pad voltage:

    make hbm

The tests build the SCR model, run the unit tests of the measurement code and the model's own
test, then the sign-off:

    make test

`make test` needs `signoff`, the project's sign-off command, installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. ngspice, OpenVAF and the SKY130 kit
under `$PDK_ROOT` are needed too. `.ci/run` installs the rest and runs `make test`.

Recorded runs outside CI are make targets: `make pnp-run` (the string's vertical PNPs),
`make spread-sweep` (every spreading estimate at half and twice its value) and `make plots`
(the datasheet's plots). Their results are in `doc/recorded_runs.md`.
