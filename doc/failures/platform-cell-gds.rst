Band logic's routed GDS failed Magic DRC
========================================

The first macro placed the band logic's routed GDS as the stock flow writes it. Magic's full rules
found four licon.8a errors (poly overlap of a poly contact), all inside the cells
sky130_fd_sc_hd__clkdlybuf4s15_1 and sky130_fd_sc_hd__buf_16, on a scratch macro of the core
and ctrl alone. LVS of the same macro matched.

Cause
-----

The flow merges its cells from the platform's own copy of the standard cell GDS. In those two
cells that copy's poly and licon differ from the kit's library GDS under libs.ref, which Magic
passes.

Fix
---

flow/config.mk points GDS_FILES at the kit's library GDS. It must be an override, because the
platform's configuration sets GDS_FILES after the design's. The routed design is unchanged
(0 route violations, the same slack at both corners), and the macro places the flow's GDS as it
is.
