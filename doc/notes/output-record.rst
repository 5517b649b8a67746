Output bench record after the last disable
==========================================

With doubled wire loads at ff the output bench read a shortest pulse of 0%:
the last pulse of one enable sweep was still falling when the record ended,
and a level between the rails at the end of a record counts as a runt.

Cause: the enable reaches the gate's falling-edge flop later through the
larger wire load, misses one sampling edge, and the gate closes three DCO
periods after the enable falls instead of two. The record ran only two periods
past the last disable.

Fix: every sweep run of the bench now records four periods past its last
disable. The rerun at ff with doubled wire loads reads 46.6% with no runt.
