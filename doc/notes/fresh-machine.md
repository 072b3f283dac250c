# Fresh machine notes

## 1. `make top` as the first command

signoff/maplead.toml simulates the drawn core from build/gds, and `make top`
did not draw it, so the first `make top` in a clone stopped with "layout of
cap_array: there is no file build/gds/cap_array.gds". Without gdstk on the
machine the core could not be drawn at all before `.ci/run` had installed it.
`make top` now depends on `make layout`, and every target that runs Python
depends on the project's own environment (section 2), so `make top` and
`make test` each build what they need in a fresh clone.

## 2. Externally managed system Python

`.ci/run` installed numpy, pytest and gdstk with `python3 -m pip install`.
Where python3 is the system's Python of the distribution, pip refuses with
"externally-managed-environment" (PEP 668), and CI stopped there. The
Makefile now makes a virtual environment in build/venv from the python3 on
the path and installs requirements.txt into it (pinned versions). Its bin
folder goes first on the path of every recipe, so the bench posts and command
benches that signoff starts as "python3 -m maplead..." run in it too.
`.ci/run` installs python3-venv from Debian where the venv module or
ensurepip is missing. matplotlib is installed only for `make plots`.

## 3. Runs

Each of the runs below started from a fresh clone with an empty HOME.

| command | PATH | result |
| --- | --- | --- |
| `make top` | /usr/bin first (Python 3.13 of the distribution) | function_tt 39.96 dB, supply current 17.25 uA (commit 4a980b4) |
| `make test JOBS=2` | /usr/bin first | 265 tests passed, maplead_core SIGNOFF PASS, maplead SIGNOFF OPEN on the two restore rows of signoff/pending (commit 4a980b4) |
| `.ci/run` | /usr/bin first | exit 0 in 437 s on 8 cores, 284 tests passed, maplead_core SIGNOFF PASS, maplead SIGNOFF OPEN on restore_early_thd alone (commit feca992) |
| `.ci/run` | the machine's usual path (pyenv's Python 3.11 first) | exit 0 in 411 s on 8 cores, 285 tests passed, the same verdicts and the same figures as the run above (commit 4cfc3fb) |
| `.ci/run` | /usr/bin first | exit 0 in 1580 s on 8 cores, 338 tests passed, maplead_core SIGNOFF PASS, maplead SIGNOFF OPEN on restore_early_thd alone, with the modes' benches and five faults (commit 1086206) |
| `.ci/run` | /usr/bin first | exit 0 in 1404 s on 8 cores, 338 tests passed, the same verdicts, with the wake bench on the body model (commit 3c95b89) |
| `make top` | /usr/bin first, empty HOME | function_tt 39.88 dB, supply current 16.13 uA (commit b25ed9d) |
