# Datasheet table test configuration
include = "signoff/rows.limits.toml"

[library]
cells = ["core"]

[[bench]]
name = "swing"
deck = "benches/swing.spice"

[[spec]]
name = "own_row"
figure = "swing.edges"
min = 1
max = 1
about = "edges after enable"
