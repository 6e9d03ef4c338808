# The op-amps: korvane_opamp and korvane_opamp_lag

One schematic, two sizings (cells/korvane_opamp.spice, cells/korvane_opamp_lag.spice): a
PMOS-input folded cascode (NMOS folding sinks, NMOS cascodes, a self-biased PMOS cascode mirror
load) and a common-source second stage, Miller-compensated with a nulling resistor. Two bias
inputs, each a PMOS diode from vdd: ib sets the tail and the folding sinks, ibo the cascode bias
and the second stage. korvane_opamp serves both TIAs and both demodulators, which tie ib and ibo
to one 10 uA sink of the bias tree (5 uA each); korvane_opamp_lag serves the difference
amplifier, with its first stage on its own 5 uA (the bias tree's sixth output) and its output
stage on 10 uA.

| | korvane_opamp | korvane_opamp_lag |
|---|---|---|
| tail, pair | 24 uA; 400 / 0.7 um each, weak inversion (gm1 about 200 uS) | 17 uA by its ratio, 14.8 uA in place at tt (doc/lag_split.md); 40 / 4 um each, W/L 10 (gm1 86 uS) |
| folding sinks | 28 uA each, 56 / 20 um | 21 uA each, 42 / 20 um |
| cascodes at balance | 16 uA each | 12.5 uA each |
| mirror loads | 96 / 4.5 um | 80 / 10 um |
| second stage | 20 uA | 10 uA |
| Cc, Rz | 2.2 pF (two 23.5 um MIM units), 12.9 kohm | 27.7 pF (seventeen 28.4 um units), 12.9 kohm |
| what sets it | the TIA's speed at fast and 85 C (doc/cf_array.md, the floor) and the demodulators' margin | the difference amplifier's lag, 2 w0 Cc / gm1 (doc/lag_split.md) |

Why the sinks carry more than the tail: a fully steered pair puts the whole tail into one sink;
with the sinks 4 uA above the tail, that cascode branch keeps 4 uA and never turns off. The
sinks follow the tail (both are copies of ib), so this holds at any bias current.

Why a diode sets the cascode bias: vcn less the cascodes' VGS sets the sinks' VDS. A resistor's
fixed drop above the sinks' diode left about 30 mV of margin at ff, 1.9 V, 85 C, where the
resistor (its TC restored) is least and the sinks' VDSAT most. A long low-W/L NMOS diode (xmcb)
on its own 5 uA gives vcn one sink VDSAT and about 0.1 V above the cascodes' VGS, and follows the
sinks over process and temperature.

## Saturation margins

benches/opamp_sat.sp (make opamp_sat; in CI at tt, slow and fast): every op-amp device's
VDS - VDSAT at the channel's operating point, both demodulator clock states, every resistor's TC
restored; the least over the five op-amps for each device. The TIAs' op-amps are flattened in
the extracted TIA and lose their names; they sit at the demodulators' DC point (inputs and
output at vcm), whose cell the bench reads.

`signoff sim signoff/korvane.toml opamp_sat --corner tt,slow,fast` (the bench has no row, so the
whole run does not run it; run after the clean-clone CI run of a012376), the least margin of each
device over the op-amps and both clock states, mV:

| device | tt | slow | fast |
|---|---|---|---|
| folding sinks xm3, xm4 (korvane_opamp) | 73.3 | 60.6 | 77.2 |
| cascodes xm5, xm6 | 140.6 (xm5) | 37.0 (xm5, korvane_opamp_lag) | 147.3 (xm6) |
| mirror loads xm7, xm8 | 131.6 | 94.6 | 157.9 |
| tail xmt | 222.8 | 36.1 (korvane_opamp_lag) | 404 |
| second stage xm11 | 251.7 | 271.8 | 234.8 |
| least, schematic | 73.3 | 36.1 | 77.2 |
| least, extracted op-amp | 73.5 | 36.1 | 77.2 |

The schematic rows name the devices; the extracted op-amp's devices are Magic's x0..xN, so only
its least is given (the same devices, within 0.2 mV). The least at slow is the difference
amplifier's weak-inversion tail and its cascode on the diode side (korvane_opamp_lag's long
loads leave nx low at 1.7 V); the TIA and demodulator op-amp keeps 60.6 mV there.

## Bandwidth

The TIA op-amp's gain-bandwidth is read as the lower of its first 0 dB crossing into the TIA's
load and the single-pole extrapolation from its -20 dB/decade region (benches/opamp_ugf.sp): its
nulling resistor's zero lifts the gain above 0 dB beyond gm1/Cc, so the crossing alone overstates
it (doc/design_review.rst R22). The first release's op-amp gave 3.55 MHz at slow and 3.83 MHz at
fast by this reading (extracted). This one, in the whole run (clean-clone CI of a012376,
extracted): 12.8 MHz at slow (the row tia_ugf, at least 4), and by `signoff sim ... opamp_ugf
--corner fast`, 10.1 MHz at fast and 85 C, where the TIA's floor is set.

## Its other figures in the whole run (extracted, clean-clone CI of a012376)

| row | limit | least or worst | where |
|---|---|---|---|
| TIA loop margin at the floor code and 15, 2 and 10 pF | at least 50 deg | 53.4 deg | fast, 10 pF |
| demodulators' loop margin, either clock state | at least 45 deg | 50.0 deg | fast |
| difference amplifier's loop margin | at least 45 deg | 90.4 deg | fast |
| input-referred current noise at f0 | at most 200 fA/rtHz | 172.2 fA/rtHz | tt |
| supply current of the channel | at most 500 uA | 472.4 uA | tt |
