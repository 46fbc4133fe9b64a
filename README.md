# ihp-async

ihp-async is a library of transistor-level asynchronous handshake cells and a tiled bundled-data FIFO
macro for IHP SG13G2 (ihp-sg13g2 0.3.0) at 1.2 V.

## State

Only the slice template constants and their tests exist so far. No cell is drawn yet, and every part
of the statement of work stands in `signoff/pending`.

## Tools

You need Tcl 8.6 with tcllib, Magic 8.3, ngspice 45, KLayout and the `signoff` command. `signoff` is
the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.

## Commands

| command | what it does |
|---|---|
| `make` | the same as `make test` for now |
| `make test` | compares the locked specification (`signoff lock`) and runs the project's tests |

`.ci/run` installs what it uses, runs with an empty HOME, calls `make test` and prints
`signoff/pending`.
