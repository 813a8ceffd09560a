* Stand-ins for the kit's devices, wrapped in subcircuits as the kit wraps its own
.subckt nfet_test d g s b w=1 l=1
mmain d g s b nmos4 w={w*1e-6} l={l*1e-6}
.model nmos4 nmos level=54 version=4.5
.ends nfet_test
.subckt res_test a b bulk r=1k
rmain a b {r}
.ends res_test
