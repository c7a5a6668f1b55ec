* ============================================================================
* spine_line.sp   one 500 um spine line, 20 RC segments
* ============================================================================
* Uniform ladder. Each 25 um segment is a series resistor with its whole
* capacitance at its far node, so node b carries 5 fF and node a none.
.subckt spine_line a b vss
Rseg1   a     n1    {12.5*wire*rscale}
Cseg1   n1    vss   {5f*wire*cscale}
Rseg2   n1    n2    {12.5*wire*rscale}
Cseg2   n2    vss   {5f*wire*cscale}
Rseg3   n2    n3    {12.5*wire*rscale}
Cseg3   n3    vss   {5f*wire*cscale}
Rseg4   n3    n4    {12.5*wire*rscale}
Cseg4   n4    vss   {5f*wire*cscale}
Rseg5   n4    n5    {12.5*wire*rscale}
Cseg5   n5    vss   {5f*wire*cscale}
Rseg6   n5    n6    {12.5*wire*rscale}
Cseg6   n6    vss   {5f*wire*cscale}
Rseg7   n6    n7    {12.5*wire*rscale}
Cseg7   n7    vss   {5f*wire*cscale}
Rseg8   n7    n8    {12.5*wire*rscale}
Cseg8   n8    vss   {5f*wire*cscale}
Rseg9   n8    n9    {12.5*wire*rscale}
Cseg9   n9    vss   {5f*wire*cscale}
Rseg10  n9    n10   {12.5*wire*rscale}
Cseg10  n10   vss   {5f*wire*cscale}
Rseg11  n10   n11   {12.5*wire*rscale}
Cseg11  n11   vss   {5f*wire*cscale}
Rseg12  n11   n12   {12.5*wire*rscale}
Cseg12  n12   vss   {5f*wire*cscale}
Rseg13  n12   n13   {12.5*wire*rscale}
Cseg13  n13   vss   {5f*wire*cscale}
Rseg14  n13   n14   {12.5*wire*rscale}
Cseg14  n14   vss   {5f*wire*cscale}
Rseg15  n14   n15   {12.5*wire*rscale}
Cseg15  n15   vss   {5f*wire*cscale}
Rseg16  n15   n16   {12.5*wire*rscale}
Cseg16  n16   vss   {5f*wire*cscale}
Rseg17  n16   n17   {12.5*wire*rscale}
Cseg17  n17   vss   {5f*wire*cscale}
Rseg18  n17   n18   {12.5*wire*rscale}
Cseg18  n18   vss   {5f*wire*cscale}
Rseg19  n18   n19   {12.5*wire*rscale}
Cseg19  n19   vss   {5f*wire*cscale}
Rseg20  n19   b     {12.5*wire*rscale}
Cseg20  b     vss   {5f*wire*cscale}
.ends spine_line
