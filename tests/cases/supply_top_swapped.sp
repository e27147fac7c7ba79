* top for the supply meter tests
.subckt top vdd vss in out
Xamp in mid vss vdd amp
Xnet mid out
+ vss net
Xref vdd vss r ref
Xwire mid vss cparasitic C=10f
.ends top
Xtop vdd 0 in out top
