The flow under a make with a corner
===================================

``make power CORNER=tt`` failed in the flow's synthesis with "read_liberty
-lib" and no file name, while the same bench run by sign-off, which calls
``tclsh scripts/power_bench.tcl`` directly, passed.

Cause: a variable given on make's command line is passed to every make below
it through MAKEFLAGS and the environment. The power bench runs the kit's
OpenROAD flow by make (``flow/run.tcl``), and that flow reads CORNER as its own
library corner, so "tt" named no library and the list came out empty.

Fix: ``flow/run.tcl`` starts the flow's make without MAKEFLAGS, MFLAGS,
MAKEOVERRIDES, MAKELEVEL and CORNER. ``make power CORNER=tt`` then gave
1.292 mW at tt (schematic analog top and the synthesised logic's report).
