shaper_late: the shaper bench with ib and qb 2 ps after i and q, the divider's allowed true-to-complement skew
.param skew=2p
.include shaper_core.inc
.end
