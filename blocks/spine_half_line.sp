* ============================================================================
* spine_half_line.sp   half of a spine line, 10 RC segments
* ============================================================================
* The segments of spine_line, so two halves in series make one line. Each
* 25 um segment has its whole capacitance at its far node.
.subckt spine_half_line a b vss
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
Rseg10  n9    b     {12.5*wire*rscale}
Cseg10  b     vss   {5f*wire*cscale}
.ends spine_half_line
