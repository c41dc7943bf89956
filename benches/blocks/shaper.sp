shaper: the lo phases at the switch gates from ideal 50 % quadrature inputs
.param skew=0
.include shaper_core.inc
.end
