* ============================================================================
* ladder_tree.sp   hand-written RC tree with a known Elmore delay
* ============================================================================
.param rlead=100

* three segments with a side stub at m1
.subckt tree_line in out gnd
R1    in    m1    {rlead*rscale}
R2    m1    m2    200
Rstub m1    stub  1k
R3    m2
+     out   r={50 * rscale}         $ tail segment
C0    in    gnd   {1f*cscale}
C1    m1    gnd   2f
C2    m2    gnd   {3fF*cscale}
C3    out   gnd   4e-15
Cstub stub  gnd   1f
.ends tree_line

* same name prefix, must not be picked for tree_line
.subckt tree_line_short in out gnd
R1    in    out   10
C1    out   gnd   1f
.ends tree_line_short
