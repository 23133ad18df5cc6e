# Quantizer core layout

qcore is drawn by `layout/qcore.py`, a KLayout script that places the kit's PCells and sg13g2 standard
cells by coordinates. The P half (x < 0) is drawn once into the cell `half`, and the N half is the same
cell mirrored about the axis x = 0, so every P net and its twin carry the same wire. Nets that both
halves share (the supplies, VCM, the phases and their drivers, CK, EZ and EZB) run their lanes up to
the axis, where the mirror image joins them. The few nets that change sides are drawn in the top cell:
the comparator inputs, the buffer's output short and the bottom-plate logic.

Build it with `make layout`. It writes `build/layout/qcore.gds` and `docs/qcore-layout.png`, and prints
a warning for any two Metal2 stubs or Metal4 columns of different nets that come too close.

![qcore layout](qcore-layout.png)

## Floorplan

The rows and channels are stacked from the bottom as listed below. A channel holds one Metal3 lane per
net, in an order chosen by hand, and each pin reaches its lane by a Metal2 stub. Nets that need two
channels change over on Metal4 columns. Supply lanes reach Metal4 spines at both outer edges.

| level | contents | lanes or nets |
|---|---|---|
| port channel | inputs of the phase drivers | PS, TRA, TRB, FLA, FLB, BRST |
| driver row | one driver pair per phase, centred, serving both halves | |
| drive and gate channels | driver outputs, then the switch gates; Metal4 columns join them | phases, DVDD, VSS, AVDD, bootstrap G and P |
| switch row | per half from the axis: buffer reset, the switches of C_res A and B alternating (so that both phases carry the same gate wire), fixed C_DAC1 half's gates, bootstrapped switch | |
| charge channel | sources and drains of the switch row, capacitor pins from above | C_res plates, BIN, BOP, TP, VIP, bootstrap plates, VCM and VSS shields |
| capacitor array | 8 by 4 unit cells with a dummy ring; each bootstrap capacitor stands over its own devices | |
| upper channel | replica plates, ladder taps, comparator inputs | TP and TN crossing, each between VSS shields |
| comparator row | CH (P half) and CL (its mirror image) upside down, inputs towards the array; replica devices and C_DAC2's gates beside them; C_DAC1's switches at the top, next to the logic | |
| logic channel | comparator outputs, CK, C_DAC1 gates | |
| logic row and its channel | the bottom-plate logic, centred, with a tie column per net on each side | |
| ladder | threshold ladder and its tap capacitors at the top; its nets run down the outer edges | VREFP, VREFN, R63, R57 |

The array holds, in each half, C_res A and B and the fixed C_DAC1 half in the lower row, with their pins
straight down to their switches, and C_DAC1's switched half and C_DAC2's two units in the upper row.
The top plates of TP's four capacitors are joined on TopMetal1, with one pin down to the switches and
one up to the comparators. C_DAC1's switched plate leaves the array upwards on one Metal4 column that
lands next to its switches, so that no pin of a switching net passes the charge zone.

## Charge nodes

The charge nodes are TP and TN, both plates of each C_res, BIP and BIN, the bootstrap gates, and the
comparators' replica plates. Their lanes lie in the charge and upper channels, which hold no switching
net except the local bootstrap plates. The phases' lanes lie below the switch row and the switches'
sources and drains above it, so a C_res plate meets a gate net only at its own switch. Where TP and TN
cross between the comparators they run on adjacent lanes with a VSS lane between them and another on
each side. In the sampling switch TP's stripe faces away from the bootstrap devices, with VIP's stripes
between them. The bootstrap devices stand beside their switch and under their capacitor, so each gate
net carries about 16 fF of wire (the table below gives each net's total).

## Clock

Both comparators and their replica devices take CK from one lane in the logic channel and one Metal4
column per side. CK carries 45.7 fF of drawn wire in the extraction of commit 7034276, most of it inside
the comparator blocks, where the clock columns run between DVDD and VSS. phasegen drives it with a
buf_8, which gives it an edge near 0.15 ns at cold. A buffer beside each comparator kept each clock wire
under 25 fF but added 0.16 ns before the decision, which left 25 ps of margin at cold, so it was not kept.

## Checks

You can sign off the layout alone with `signoff run signoff/qcore.toml` (about 2.5 minutes): DRC, LVS,
extraction, the comparator bench at cold on the extracted core, and the fault `cap_units_exchanged`,
which must fail LVS. After that run, `python3 layout/couplings.py` reads the extracted netlist under
`build/signoff/qcore/netlists/` and rewrites the table below. It exits with 1 when a target is missed
and with 2 when the netlist can't be read, and `tests/test_couplings.py` holds its test.

## Coupling table

Wiring capacitance of the extracted qcore (capacitance only), read from `build/signoff/qcore/netlists/qcore.spice` after `signoff run signoff/qcore.toml --only pex` on commit 7034276 by `python3 layout/couplings.py`. Targets: each pair's total within 2%, each pair's coupling to AVDD, VREFP and VREFN within 0.2 fF of its twin's, and each charge node at most 0.1 fF to any net that switches. Every target is met.

### P/N pairs (fF)

| P | N | total P | total N | imbalance | AVDD P / N | VREFP P / N | VREFN P / N | met |
|---|---|---|---|---|---|---|---|---|
| tp | tn | 41.90 | 42.05 | 0.3% | 0.89 / 0.89 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| ratp | ratn | 23.16 | 23.16 | 0.0% | 0.20 / 0.20 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| rabp | rabn | 21.35 | 21.35 | 0.0% | 0.27 / 0.27 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| rbtp | rbtn | 20.61 | 20.61 | 0.0% | 0.26 / 0.26 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| rbbp | rbbn | 19.46 | 19.46 | 0.0% | 0.27 / 0.27 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| bin | bip | 16.96 | 16.96 | 0.0% | 0.24 / 0.24 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| bop | bon | 34.93 | 34.80 | 0.4% | 0.45 / 0.45 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| vip | vin | 4.96 | 4.96 | 0.0% | 0.02 / 0.02 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xswp_g | xswn_g | 15.61 | 15.61 | 0.0% | 1.56 / 1.56 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xswp_cbt | xswn_cbt | 14.41 | 14.41 | 0.0% | 5.06 / 5.06 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xswp_cbb | xswn_cbb | 17.56 | 17.56 | 0.0% | 1.94 / 1.94 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xch_gp | xcl_gp | 22.25 | 22.25 | 0.0% | 0.08 / 0.08 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xch_gn | xcl_gn | 22.18 | 22.17 | 0.0% | 0.08 / 0.08 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xch_bp | xcl_bp | 21.46 | 21.46 | 0.0% | 0.07 / 0.07 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| xch_bn | xcl_bn | 20.33 | 20.33 | 0.0% | 0.07 / 0.07 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| bd1p | bd1n | 12.60 | 12.60 | 0.0% | 0.32 / 0.32 | 1.40 / 1.40 | 1.23 / 1.23 | yes |
| bh1p | bh1n | 14.14 | 14.14 | 0.0% | 1.77 / 1.77 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| bd2p | bd2n | 18.39 | 18.39 | 0.0% | 6.02 / 6.02 | 0.00 / 0.00 | 0.00 / 0.00 | yes |
| epn | enn | 18.31 | 18.34 | 0.2% | 0.18 / 0.18 | 0.01 / 0.01 | 0.00 / 0.00 | yes |
| en | ep | 8.07 | 8.12 | 0.6% | 0.00 / 0.00 | 0.00 / 0.00 | 0.01 / 0.01 | yes |
| qh | ql | 20.96 | 21.21 | 1.2% | 0.00 / 0.00 | 0.00 / 0.00 | 0.01 / 0.01 | yes |
| qhb | qlb | 25.47 | 25.55 | 0.3% | 0.00 / 0.00 | 0.00 / 0.00 | 0.03 / 0.03 | yes |
| doneh | donel | 17.17 | 17.04 | 0.7% | 0.00 / 0.00 | 0.00 / 0.03 | 0.00 / 0.00 | yes |

### Charge nodes: largest coupling to a switching net (fF)

| charge node | largest | to | met | largest to its own devices |
|---|---|---|---|---|
| tp | 0.00 | xswp_p | yes | 0.62 to bd1p |
| tn | 0.00 | xswn_p | yes | 0.62 to bd1n |
| ratp | 0.00 | - | yes | 0.08 to flat |
| ratn | 0.00 | - | yes | 0.08 to flat |
| rabp | 0.00 | - | yes | 0.16 to trat |
| rabn | 0.00 | - | yes | 0.16 to trat |
| rbtp | 0.00 | - | yes | 0.08 to flbb |
| rbtn | 0.00 | - | yes | 0.08 to flbb |
| rbbp | 0.00 | - | yes | 0.16 to trbt |
| rbbn | 0.00 | - | yes | 0.16 to trbt |
| bip | 0.00 | - | yes | 0.08 to flbt |
| bin | 0.00 | - | yes | 0.08 to flbt |
| xswp_g | 0.00 | - | yes | 3.21 to xswp_cbt |
| xswn_g | 0.00 | - | yes | 3.21 to xswn_cbt |
| xch_gp | 0.05 | bd1p | yes | 0.20 to xch_dr |
| xch_gn | 0.05 | bd1p | yes | 0.20 to xch_dl |
| xcl_gp | 0.05 | bd1n | yes | 0.20 to xcl_dr |
| xcl_gn | 0.05 | bd1n | yes | 0.20 to xcl_dl |
