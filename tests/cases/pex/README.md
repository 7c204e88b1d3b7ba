# Parasitic view cases

Hand-written netlists for `tests/test_pex_view.py`, in the form of Magic's `ext2spice` output
(nets split into pieces NAME.tK and NAME.nK, capacitance to the substrate against node 0).

| file | what |
|---|---|
| `floating_wells.spice` | an inverter with both bodies on floating well nodes, a well resistor, caps to 0 and a cap of value 0 |
| `tied.spice` | bodies on VDD and VSS, pre_layout=0 |
| `no_pre_layout.spice` | bodies tied, the PMOS with pre_layout=1 |
| `internal_nmos_body.spice` | the NMOS body on an internal node |
| `shared_body.spice` | one internal net is the body of an NMOS and a PMOS |
| `no_vdd_port.spice` | a floating PMOS body and no VDD port to tie it to |
| `continued.spice` | device lines continued with `+` |
| `no_ends.spice`, `short_device.spice` | garbled: no `.ends`; a device with three nodes |
