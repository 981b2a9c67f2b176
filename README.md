# crisp-rail

crisp-rail is a Python 3.11 library of typed layout primitives for the IHP SG13G2 process, and the
power-on reset and brown-out supervisor for a 1.2 V rail that we build from them. Each primitive is a
frozen dataclass that checks its fields when it is built and writes three views of itself: a SPICE
subcircuit, a GDS drawn with the kit's SG13_dev PCells inside KLayout, and a LEF abstract.

| Primitive | Kit devices | Cells |
|---|---|---|
| `HbtPair` | npn13G2 | `hbt_pair_1x8` (3x3), `hbt_pair_1x8_dummy` (5x5 with a dummy ring), `hbt_pair_2x16` (3x6) |
| `GuardRing` | ptap1, ntap1 rings of Activ, Cont and Metal1 | `ring_ptap_small`, `ring_ntap_medium`, `ring_ptap_large`, each around one sg13_lv device |

The supervisor is not designed yet. Its specification is `signoff/supervisor.limits.toml`, and every
open item stands in `signoff/pending`.

## Use

    make          # build every view into build/ and run signoff on both configurations
    make test     # the library's tests

`make views` builds the views alone, and `make commit-views` copies the LEF and SPICE views into
`views/`, where signoff compares them with a fresh build.

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | PCells, layer table, rule values, device models |
| KLayout (`klayout -zz`) | drawing the GDS |
| Python 3.11 with pytest | the tests |
| `signoff` | sign-off: DRC, LVS, extraction, LEF, benches against the specification |
| ngspice | the benches, run by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` means that a configuration is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.
