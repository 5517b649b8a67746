Operating point of the TSPC stages
==================================

The loop decks and several block benches failed their operating point
("Transient op failed, timestep too small") once the TSPC divider, retiming
flops and clock gate were in them.

Cause: the dynamic nodes of TSPC stages have no DC path while their clock is
static, so the DC solution is undefined.

Fix: the loop decks set every dynamic node that matters by .ic (the divider at
a known count, the retiming flops at the preset code) and give the solver
``.option rshunt=1e11 noopiter``. The 100 Gohm shunt leaks under 10 pA, far
below the devices' own leakage.

The loop decks now solve the operating point once with a shunt in a
zero-length transient and start the real run from that solution on every node
with no shunt, so no shunt leaks from a dynamic node during a loop run. The
start-up bench and the divider deck keep 10 Gohm, and one run each way at tt
moved none of their figures (see R-05 in the design review).
