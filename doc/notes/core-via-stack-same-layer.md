# Via stack with both ends on one metal

The first probe of the drawn bias region (`layout/urbix_core.py --check`) found vcc and vss shorted. The kit's `via_stack` PCell, asked for a stack from Metal4 to Metal4 at the foot of a vertical wire, draws every via and pad from Metal1 up to TopMetal2, so the vcc wire rising from its drop island put a TopVia1 on the ground sheet. `Drawing.via` now draws nothing when both ends are on one metal, and the helper that draws a vertical Metal4 wire orders the ends of each stack, so no stack is asked for with its ends the wrong way round.
