* ============================================================================
* ladder_faults.sp   RC subcircuits that the ladder reader must reject
* ============================================================================
.subckt with_transistor a b vss
R1    a     b     10
N1    b     a     vss vss nmos_rvt nfin=1
.ends with_transistor

.subckt with_coupling a b c vss
R1    a     b     10
C1    b     c     1f
.ends with_coupling

.subckt with_island a b vss
R1    a     b     10
R2    x     y     10
C1    y     vss   1f
.ends with_island

.subckt with_unknown a b vss
R1    a     b     {10*rwire}
.ends with_unknown

.subckt without_ends a b vss
R1    a     b     10
