# odewear

odewear sizes, draws and signs off always-on supervisors for SKY130. Its first block, `por`, is a 3.3 V power-on reset with brown-out detection built only from `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__res_xhigh_po`. The specification is `signoff/por.limits.toml`, and what is not met or not built yet is listed in `signoff/pending`.

## Use

On a fresh Debian machine with the tools below, as root:

```
make setup all
make test
```

The first command installs what the project needs (Debian's `python3-venv`, `patch` and `rsync`, and the Python packages of `pyproject.toml` from PyPI into `.venv`), writes every netlist in `cells/` and every layout in `build/gds/` from source, and runs `signoff run signoff/por.toml`. The second runs the test suite with pytest.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/por.toml` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Other runs

| command | what it runs |
|---|---|
| `make tables` | device tables of the unit devices at the fifteen corners, in `build/lut` |
| `make predict` | the hand equations of `sizing/por.toml` at every corner, from the tables |
| `make study` | the threshold study of the candidate topologies at the fifteen corners, about 15 minutes on 2 cores |
| `make hand` | the chosen block's hand estimate of the falling trip at every corner |
| `make restored` | the trip bench at -40 C and 125 C with the resistor's temperature coefficient restored |
| `make slope` | the trip bench at half the sweep slope, which must move neither trip by more than 2 mV |
| `make figures` | the project's own figures from the last sign-off run, such as `low_to_2v55` of the ramp benches |
| `make check-rings` | the guard ring check on the built layouts |
| `make bench` | the batch session against one ngspice process a candidate |

## Batch simulation

The sizer keeps one ngspice session a corner and changes sizes with `alterparam` and `reset`. `make bench` runs the same 50 candidates at tt_27 both ways, an operating point of five transistor units and one resistor unit.

| run of `make bench` | one `ngspice -b` a candidate | batch session | ratio | ratio with the session's model load |
|---|---|---|---|---|
| first | 9.99 s | 1.09 s | 9.2 | 5.7 |
| second | 9.92 s | 1.18 s | 8.4 | 5.4 |

The session's one model load took 0.67 s in both runs. Both runs were made while other ngspice jobs ran on the same 8-core machine. The ratio is below the 50 that the plan expected, because the corner's model text, composed with whole paths as signoff composes it, loads in about 0.15 s, and `reset` re-reads the kit's model cards in about 20 ms a candidate. It stays open in `signoff/pending`.

## Tools the project needs

These are not installed by the project and must be on the machine.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | every simulation |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| KLayout | DRC, called by `signoff` |
| the SKY130 kit `sky130A` under `$PDK_ROOT` | device models and rules |

## Layout of the repository

| folder | content |
|---|---|
| odewear/ | the Python package and its command line `odewear` |
| odewear/templates/ | Jinja2 templates of netlists |
| sizing/ | committed sizings, one file each |
| cells/ | schematics written from the sizings |
| benches/ | ngspice decks |
| signoff/ | `por.toml`, the locked `por.limits.toml`, `pending` |
| tests/ | pytest suite, with `cases/`, `fixtures/` and `faults/` |
| doc/ | design notes |
| build/ | everything a run makes, never committed |
