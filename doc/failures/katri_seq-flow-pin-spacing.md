# Routing of the sequencer stops at 8 met3 spacing violations

**Case.** flow bench (`sh flow/run.sh`, work tree), after the READY change had grown the
netlist from 235 to 246 cells. The detailed router kept 8 met3 spacing violations through more
than 20 iterations. A run stopped after 5 iterations (`DETAILED_ROUTE_END_ITERATION=5`) listed
them in 5_route_drc.rpt: VDD against the pins outa, trk, hclr and D[9], all on the right edge of
the die at x = 83.1 to 83.6 um and at the heights of the met1 rails.

**Cause.** The pins are placed on met3 at the die edge, and the default margin between core
and die is small. A met4 stripe of the stock grid landed at the right edge of the core, and its
via stacks down to the met1 rails put met3 pads within spacing of the pins. The run before the
change routed clean only because its stripes fell elsewhere.

**Attempt 1 (fix).** CORE_MARGIN = 4 um in flow/config.mk keeps every core shape 4 um away
from the pins.
