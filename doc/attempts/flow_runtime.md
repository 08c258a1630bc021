# Flow run time: attempts

The configurations named below were scratch files of this work and are not kept in the repository. The setting kept is the last one of the table below (`flow/config.mk`).

All runs are on the working tree on top of 33ab00b, whose RTL and constraints are those of the sign-off run at ca3b271. Runs marked "bench" are `signoff sim signoff/sscg.toml flow --corner tt --samples 0 --out build/work/flow/<run>` with the flow on two threads. Runs marked "ORFS" are the same `make` call as `flow/run.py` makes, on one thread (`NUM_CORES=1`), followed by `final.tcl` at the three corners and the figures of `flow/report.py`. Their CPU minutes are the user and system time of `make` and of the three `final.tcl` sessions. A pass of the detailed router gives the same count of violations on one thread or two, and the figures are the same.

## Where the time goes

In the sign-off run at ca3b271 (17.0 CPU minutes), global routing took 251 CPU seconds and detailed routing 610. Global routing itself took 1 s, with three extra passes to clear overflow, and the routing resources were 16% used. Most of the rest of both steps is pin access, which the stock flow runs once at the start of global routing and again at the start of detailed routing (231 and 209 CPU seconds), and the first four passes of the detailed router (674, 197, 181 and 8 violations, then 0). A later pass costs nearly as much as the first, however few violations it starts from (in the bench run of the kept setting 52, 46 and 38 CPU seconds for the passes that left 524, 85 and 46).

Two separate OpenROAD sessions on the results of that run gave the parts:

| Session | CPU seconds | Result |
|---|---|---|
| `pin_access` on `4_cts.odb`, one thread | 185 | 1203 pins, 152 unique instances, 1226 groups of abutting cells |
| `pin_access` on `4_cts.odb`, two threads | 203 | the same |
| `detailed_route -no_pin_access` on `5_1_grt.odb` with the flow's other arguments, one thread | 244 | 674, 197, 181, 8 and 0 violations, as in the flow, and 0 antenna violations |

Pin access is mostly via checks on the access points of each unique instance (master and orientation), which a larger die does not change. Its last phase, the choice of patterns along each group of abutting cells, took about 60 of the 185 s. Padding the cells so that they do not abut shortens that phase, and the router can take the access points that global routing has written into the database instead of searching again.

## Runs

Core and die are square within 3 um. The core is the die less 1.4 um at the sides and 2.7 um at the bottom and top.

| Run | Setting | CPU minutes | Violations | Setup (ns) | Hold (ns) | Power (mW) | Area (um2) | Die (um) |
|---|---|---|---|---|---|---|---|---|
| sign-off at ca3b271 | 40%, density 0.60 | 17.0 | 0 | 0.386 | 0.135 | 1.82 | 21398 | 224.4 |
| bench | 40%, density 0.60 | 14.8 | 0 | 0.386 | 0.135 | 1.82 | 21398 | 224.4 |
| ORFS | 25%, density 0.40 | 11.3 | 0 | 0.327 | 0.115 | 1.86 | 21493 | 283.3 |
| ORFS | 40%, density 0.60, router reuses pin access | 13.0 | 0 | 0.386 | 0.135 | 1.82 | 21398 | 224.4 |
| ORFS | 40%, density 0.60, padding 2 and 1, reuse | 8.2 | 0 | 0.295 | 0.110 | 1.84 | 21421 | 224.4 |
| ORFS | 35%, density 0.55, padding 2 and 1, reuse | 7.4 | 0 | 0.304 | 0.110 | 1.87 | 21463 | 239.7 |
| ORFS | 35%, density 0.60, padding 4 and 2, reuse | 7.2 | 0 | 0.322 | 0.095 | 1.85 | 21403 | 239.7 |
| ORFS | 30%, density 0.55, padding 4 and 2, reuse | 8.8 | 0 | 0.333 | 0.113 | 1.89 | 21482 | 258.8 |
| ORFS | 25%, density 0.45, padding 4 and 2, reuse | 8.0 | 0 | 0.504 | 0.101 | 1.91 | 21508 | 283.3 |
| ORFS | 30%, density 0.50, padding 2 and 1, reuse, `MIN_ROUTING_LAYER = met2` | stopped | 3104 after the first pass (4.1 CPU minutes) | | | | | 258.8 |
| ORFS | 30%, density 0.50, padding 2 and 1, reuse | 7.5 | 0 | 0.332 | 0.124 | 1.87 | 21448 | 258.8 |
| ORFS, two threads | the same | 7.9 | 0 | 0.332 | 0.124 | 1.87 | 21448 | 258.8 |
| bench | the same | 7.2 | 0 | 0.332 | 0.124 | 1.87 | 21448 | 258.8 |

Started together on one thread each, so that both saw the same load, the old setting took 14.7 CPU minutes and the kept one 7.4, with the same figures as in the table.

The percentage is `CORE_UTILIZATION`, and padding is `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT`. "Reuse" is `-no_pin_access` added to the router's arguments (`DETAILED_ROUTE_ARGS`). Setup and hold are the worst of the slow and fast corners. With the kept setting the worst setup path is `shaper.p[2]` to the port `p[2]` at the slow corner, as before, and the worst hold path is `edges_fb.release_fb.chain[0]` to `chain[1]` at the fast corner (before, a removal check at `shaper.triangle.count[2]` from `chain[1]`).

Note that the CPU time of one step moved by up to a third between runs on this shared machine (pin access of the same design took 185 to 251 s on one thread), so settings within about 1 CPU minute of each other are not told apart by these runs. The sign-off run at ca3b271 ran with the other benches on every core and took 17.0 minutes where the same bench took 14.8 here.

## Kept

The kept setting is 30% utilisation, a placement density of 0.50, one site of padding on each side of every cell in detailed placement (two in global placement), and the router reusing the access points of global routing. In the bench its pin access took 129 CPU seconds (once instead of twice, against 232 and 195 in the bench run of the old setting) and the router's passes 140 (524, 85, 46 and 0 violations). The core is 256.2 x 253.0 um and the die 258.8 x 258.8 um (224.4 x 224.4 before), and the cells fill 35% of the core.

The slack beyond the flow's 0.1 ns margins is left to placement. Setup slack fell from 0.386 to 0.332 ns and hold slack from 0.135 to 0.124 ns, and no run with a larger die kept both. Moving signal routing off met1 (`MIN_ROUTING_LAYER = met2`) left the router 3104 violations after its first pass, and was stopped.

The router's antenna repair would add diodes after global routing. No run here needed one, and no run tried whether the router finds access points for such a cell without its own pin access.
