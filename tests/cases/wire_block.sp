* ============================================================================
* wire_block.sp   one loaded net for the wire-load study tests
* ============================================================================
.subckt wire_block a vss
Cnet    a     vss   {0.15f*wire*cscale}  $ local-net load of the specification
.ends wire_block
