Operating point at the fast corner
==================================

At ff (-40 C, 0.735 V) the characterisation decks of the loop bench failed
their operating point with the 100 Gohm shunt that serves at tt and ss
("Transient op failed, timestep too small").

Cause: at -40 C the devices leak far less, so the dynamic nodes of the TSPC
stages are closer to floating than at the other corners.

Fix: the bench retries with a 10 Gohm shunt (70 pA at 0.7 V) when the
operating point fails, keeps that value for every run of the corner and
prints it as ``loop.shunt_ohm``. A 10 Gohm shunt droops a 0.5 fF dynamic node
by about 0.3 V over a 2 ns clk_mod period at worst, so a failure at ff must be
checked against this before it is taken as the circuit's.

The loop bench no longer carries a shunt in its transients. A zero-length
transient with a 10 Gohm shunt gives every node a value, and the real run
then starts from that value on every node of the analog top by .ic, with no
shunt (see the note on loop runs A, B and C). ``loop.op_shunt_ohm`` prints the
shunt of the first, zero-length run.
