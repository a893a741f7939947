# Packet bench seed with every phase low through INIT

In the first 30-seed run of the packet bench at tt, seed 7 gave no figure. Its operating point put the one-shot's
dump latch on its metastable point (D = DB = 0.605 V), so PHI_P, PHI_A and PHI_D all sat low through INIT and
Creset's plates floated. The latch resolved on INIT's fall into a dump with that stale charge, VINT ran to 1.03 V and
the frame-start dump was never found.

Cause: the DC operating point of a bistable with both inputs inactive is free to land on the balanced solution, and
the transient stays there until an edge disturbs it. A latch in silicon resolves within nanoseconds of power-up;
either state is then harmless, since a dump running in INIT completes and PHI_P rises after it.

Fix: the benches that hold the one-shot (count, power, packet) start its latch resolved, with `.ic` on D = 0 (a `.nodeset` alone left the operating point on the metastable point).
A change to the cell was tried first: INIT clearing the latch until PHI_A rises. It gave seed 7 a normal packet
(12.34 fC), but it withdraws a dump that INIT catches in its first 12 ns, and a late INIT racing PHI_A's rise could
raise PHI_P over a rising PHI_A, the overlap DR-11 forbids. It was not kept.

## The .ac operating point (packet bench, ss_cold seeds 10, 12 and 17)

The `.ic` reaches only the transient. The packet bench's Cint .ac takes its own operating point, where the latch was
free again; at ss_cold seeds 10, 12 and 17 that operating point failed through gmin and source stepping (the note on
the packet bench's operating point). A `.nodeset` on D = 0 beside the `.ic` steers it: rerun by hand on those three
seeds' ss_cold decks, all three converge (Cint 56.97, 56.81 and 56.90 fF; packet 13.58, 13.46 and 13.43 fC). Every
bench that holds the one-shot carries both lines.
