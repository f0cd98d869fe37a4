# bootswitch

A differential bootstrapped sampling switch for 2 pF per side at 10 MS/s on the SKY130 1.8 V devices. Each side holds its switch gate a boost voltage above the input while `clk` is high (track) and grounds it when `clk` is low (hold), so the on-resistance stays nearly independent of the input. One clock generator drives both sides. The schematic is `bootswitch.spice` and the hand sizing is `sizing.tcl`; `doc/bootswitch_study.rst` gives the sizes, the estimates and every bench.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | input | differential input, 0 to 1.8 V each |
| `outp`, `outn` | output | sampled outputs, to the sampling capacitors |
| `clk` | input | sampling clock, track while high, sample on the falling edge |
| `vdd` | supply | 1.71 to 1.89 V |
| `vss` | ground | |

## Input drive

Every figure of the block holds for inputs driven as below, and every bench drives them so.

| Quantity | Value |
|---|---|
| source | a voltage source through 50 ohm on each input |
| step edge | full-scale steps no faster than 2 ns from 10 to 90 % (a linear ramp of 2.5 ns) |
| keep-out | no step starts within 0.5 ns after the falling edge of `clk` |
| clock | 10 MS/s, high (track) for 50 % of the period, as every bench drives it |

A shorter track phase fails the on-resistance row at ss_hot, because `bot` rises slowly through `MB`, and a track phase held for microseconds fails it at ff_hot, where the boosted gate droops.

The switch is off 0.39 to 0.93 ns after the 50 % point of the falling clock edge (ff_hot to ss_cold), so the keep-out is no longer than the turn-off at every corner but ff_hot.

## Figures on the schematic

From `signoff run signoff/bootswitch.toml` at the five corners, and for the stress row at ss with 1.89 V from the same run. Nothing is laid out yet, so the area row and every figure after extraction are open.

| Row | Limit | Schematic | Status |
|---|---|---|---|
| worst on-resistance | at most 200 ohm | 30.1 to 73.9 ohm | met on the schematic |
| SFDR, input at 31/64 of 10 MS/s, 1.6 Vpp a side | at least 60 dB | 91.5 to 94.9 dB | met on the schematic |
| largest terminal-pair voltage | at most 1.95 V | 2.12 to 2.52 V | missed: input steps late in track, and a power-down of `vdd` with the inputs driven |
| largest terminal-pair voltage, ss at 1.89 V | at most 1.95 V | 2.28 V at -40 C, 2.66 V at 125 C | missed |
| differential pedestal sigma, 40 samples | at most 0.5 mV | 0.025 to 0.082 mV | met on the schematic |
| differential pedestal without mismatch | at most 0.5 mV | under 1e-6 mV | met on the schematic |
| average supply current | at most 60 uA | 6.5 to 9.9 uA | met on the schematic |
| start-up | at most 2 cycles | 2 cycles | met on the schematic |
| area | at most 3000 um2 | no layout | open |

A falling input early in hold, before the bottom plate is grounded (up to 12.8 ns after the sampling edge at ss_cold), disturbs the held output. This is open and stands in `signoff/pending`.
