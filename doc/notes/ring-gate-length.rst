Ring at the kit's gate length
=============================

The ring's main, latch and leg devices were drawn at 40 nm, a length that
ASAP7's gate rule does not allow (design rule manual, section 3.4), and no
device carried a junction. Both were changed at once, and each moved the
tuning far from the frequency plan (dco bench, schematic, on the cells of the
intermediate commits).

+-------------------------------------------+---------------+-----------------+---------------+
| Ring                                      | top at tt     | 4 GHz at tt     | bottom at ff  |
+===========================================+===============+=================+===============+
| 40 nm, no junctions (last CI)             | 10.8 GHz      | band 1, code 41 | 2.81 GHz      |
+-------------------------------------------+---------------+-----------------+---------------+
| 40 nm, junctions                          | 7.74 GHz      | band 2, code 82 |               |
+-------------------------------------------+---------------+-----------------+---------------+
| 20 nm at the same fins, junctions         | 11.3 GHz      | band 1, code 72 | 3.62 GHz      |
+-------------------------------------------+---------------+-----------------+---------------+

Cause: a junction of about 0.04 fF a fin sits on every drain at the ring
nodes, on the leg switches and on the coarse switch nets, which lowered the
top of the range by 28%. At 20 nm the same fins drive harder and load less,
so the bottom of band 0 at ff rose above 3.2 GHz (range_low missed) and the
coarse step at 4 GHz fell to 0.56%.

Fix: the ring was first resized at 0.7 of its fins with less fixed load, which
put 4 GHz near code 50 to 75 at every corner. The fine bank then needed a
larger ring (see the note on holding the fine plates), so every fin and every
capacitor of the ring and its banks was doubled. The start pulls needed 80
fins (see the note on the ring's static state). With the present cells the
dco bench gives band 1 code 49 at tt, band 3 code 63 at ss and band 0 code 70
at ff, with coarse steps of 0.82, 0.78 and 0.63% (datasheet, tuning).

Every device is now at 20 nm. The random jitter rows had room for the higher
flicker noise of the shorter gate, so no gate was built as two in series.
