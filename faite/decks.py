"""Deck pieces that several benches share"""

# The ring's input diode on a rail at twice vref as the load of iout, and the nfet diode of its bias input,
# for a copy of the top level without its ring. Format it with the reference's value as vref.
RING_LOAD = """* the ring's input diode on a rail at twice vref, and the nfet diode of its bias input
vrail rail 0 {{2*{vref}}}
xd1 iload iload rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd2 iload iload rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd3 iload iload rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xd4 iload iload rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb xdut.ib_ring xdut.ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
"""


def vcore_check(node, vref):
    """Control lines that run the operating point and stop the deck when vcore is off its level."""
    return f"""* The operating point starts from a warm sweep's nodeset, and vcore is checked.
op
if abs(v({node}) - 7/3*{vref}) > 0.02
  echo "error: vcore at $&v({node}) V, off the core rail's level"
  quit
end
"""


def ring_release(node):
    """Lines that hold ring node n1 low through a switch for the operating point and let go 10 ns into a run.

    A free ring has only its balanced state as an operating point, which Newton did not find for the whole
    macro at 100 C; held, the ring is a chain of settled inverters. Open, the switch leaves 1e-15 S, as gmin.
    """
    return f"""* ring node n1 held low for the operating point, let go 10 ns into the run
vrelease release 0 pulse(1 0 10n 1n 1n 1 2)
vhold hold 0 0
shold {node} hold release 0 swrelease
.model swrelease sw vt=0.5 vh=0.2 ron=1k roff=1e15
"""
