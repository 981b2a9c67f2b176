# crisp-rail

crisp-rail is a Python 3.11 library of typed layout primitives for the IHP SG13G2 process, and the
power-on reset and brown-out supervisor for a 1.2 V rail that we build from them. Each primitive is a
frozen dataclass that checks its fields when it is built and writes three views of itself: a SPICE
subcircuit, a GDS drawn with the kit's SG13_dev PCells inside KLayout, and a LEF abstract.

| Primitive | Kit devices | Library cells |
|---|---|---|
| `HbtPair` | npn13G2 | `hbt_pair_1x8` (3x3), `hbt_pair_1x8_dummy` (5x5 with a dummy ring), `hbt_pair_2x16` (3x6) |
| `GuardRing` | ptap1, ntap1 rings of Activ, Cont and Metal1 | `ring_ptap_small`, `ring_ntap_medium`, `ring_ptap_large`, each around one sg13_lv device |
| `Mirror` | sg13_lv_nmos, sg13_lv_pmos | `mirror_n_1to1`, `mirror_p_1to4`, `mirror_n_1to1to2_cascode` (stacked-L) |
| `MosRow` | sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos | `mos_row_pair`, `mos_row_switch`, `mos_row_inverter`, and thick-oxide `mos_row_hv_switch` (0.3/0.45 um), `mos_row_hv_stack` (two high), `mos_row_hv_wide` (two 1.0/0.45 um units) |
| `Divider` | rppd | `divider_2tap`, `divider_4tap`, `divider_8tap`, and bent `divider_2tap_bent` (8 bends), `divider_4tap_bent` (2 bends), `divider_8tap_bent` (4 bends) |
| `CapArray` | cap_cmim | `cap_array_1x1`, `cap_array_2x2`, `cap_array_4x4` |

The library owns two layout checks that read the built GDS: `crisp_rail.checks.guard_ring` (every
HBT and MOS device of a cell lies inside a closed, contacted tap ring of the right kind) and
`crisp_rail.checks.gradient` (the emitters of each device of an HBT pair see the same mean of a
linear gradient).

The supervisor exists on the schematic, `netlists/supervisor.spice`, built only from primitives
listed in `crisp_rail/supervisor/parts.py`: the analog core (reference, CTAT bias, bias lockout,
divider and comparator, in `doc/analog_core.rst`), the release ramp and output stage (in
`doc/timer.rst`) and the fast assertion path (in `doc/fast_path.rst`). The layout is not built yet.
The specification is `signoff/supervisor.limits.toml`, and every open item stands in
`signoff/pending`.

## Use

    make          # build every view into build/ and run signoff on both configurations
    make test     # install pytest 8.4.2 and run the library's tests

`make views` builds the views alone, `make check-layout` runs the two layout checks, and
`make commit-views` copies the library's LEF and SPICE views into `views/`, where signoff compares
them with a fresh build. `make studies` reruns the design-review studies of the supervisor and
rewrites their records in `doc/studies`. `python3 -m crisp_rail.supervisor.budget` flattens the
supervisor from `netlists/supervisor.spice` and the built part views, counts its nonlinear devices
with ngspice's `inventory`, and fails above 400. The tests run it on the views that `make views` built.

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | PCells, layer table, rule values, device models |
| KLayout (`klayout -zz`) | drawing the GDS |
| Python 3.11 with pytest and the `klayout` module | the tests and the layout checks |
| `signoff` | sign-off: DRC, LVS, extraction, LEF, benches against the specification |
| ngspice | the benches, run by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` means that a configuration is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.
