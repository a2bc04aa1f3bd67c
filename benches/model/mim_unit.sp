* mim_unit: capacitance of one MIM unit of each size at the corner
* ==============================================================================
* mim_unit.sp                  MIM unit capacitance at the corner
* ==============================================================================

* one unit of each size, bottom plate grounded
* @UNITS@

.control
ac lin 1 1meg 1meg
* @PRINTS@
.endc

.end
