# Router stuck on two spacing violations at the core's edge

## What was seen
The first flow run of `tune_search` with a 2 um core margin ended detailed routing on two met3
spacing violations, between the pins of `det_word[5]` and `det_word[7]` and the via stacks of the
power grid at the core's edge. The count was still 2 after 21 iterations, when the run was
stopped.

## Cause
The input pins are placed on the die's edge, and with a 2 um margin their met3 access runs beside
the power grid's via stacks at the core boundary, with no room for the router to move off them.

## Fix
`CORE_MARGIN` is 5 um, and `DETAILED_ROUTE_END_ITERATION` is 20, so that a route that can't
clear ends with a count that the flow bench reports, rather than running on. With the 5 um margin
the route ends with no violation, in the flow runs by hand on 2026-12-20 and in the CI runs of
30c61b3 and a4847d6.
