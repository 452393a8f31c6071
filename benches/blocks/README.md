# Block benches

Design benches, one block (or a small group) each, run while designing with

    signoff sim benches/blocks/NAME.toml NAME --corner tt

Each NAME.toml lists the corners (the same three as signoff/tarcs.limits.toml), the cells the bench
needs (schematic = blocks/{cell}.sp) and the deck benches/blocks/NAME_tb.sp. A deck feeds its
cells from {vdd} and {vdd25}, drives inputs through a real source impedance with real edges, loads
each output with its next stage (or a stated estimate of it), and prints its figures as
`name = number`. These benches are not rows of the specification; the rows are judged by the
benches in signoff/tarcs.toml.
