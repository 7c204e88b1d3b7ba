# Device count cases

Hand-written netlists for `tests/test_fa_count.py`, in the form of Magic's extracted SPICE
(`X` devices with the kit's MOS models and `pre_layout=0`, then wiring capacitors `Cw`).

| file | what |
|---|---|
| `fourteen.spice` | a mux, then the 14-device adder with a `+` continuation, wiring capacitors and a resistor |
| `thirteen.spice`, `fifteen.spice` | the adder with one device less and one more |
| `multiple.spice` | 12 device lines, one with `m=2` and one with `ng=2` |
| `fingers_times_multiplier.spice` | 11 device lines, one with `m=2 ng=2` (4 transistors, so 14; m + ng - 1 would give 13) |
| `half_device.spice`, `zero_multiplier.spice` | a device with `m=0.5`; a device with `m=0` |
| `unread_width.spice`, `negative_width.spice`, `no_width.spice` | a device with `w=x`; with `w=-0.64u`; with no `w` |
| `zero_width.spice` | a device with `w=0u` |
| `garbled_wiring.spice` | a wiring capacitor of value `1.2.3` |
| `garbled.spice`, `short_device.spice` | a device with a parameter split from its value; a device with three nodes |
| `unknown_model.spice`, `diode.spice` | a device of model `wo_nmos`; an antenna diode |
| `no_ends.spice`, `no_subckt.spice` | the adder with no `.ends`; a netlist of the mux alone |
