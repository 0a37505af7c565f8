* =============================================================================
* phases.inc                         bench clock phases through 50 Ohm
* =============================================================================
* Needs vsup, tph2 (phase-2 width), tper (period), e (edge) and ten (rise of
* EN). The nominal edges are those of the phase generator at typical, except
* the hold release, which is placed 2 ns after P2D as the phase generator
* places it at ss_hot and ss_cold, where the DAC edge through the held outputs
* is slowest. The phase generator raises EN with P2 (ten = 78n), so the SVMA
* wakes while its outputs are still held. EN always falls with P2D.

vgp1   gp1   0  pulse(0 {vsup} 0        {e} {e} {72n-e}    {tper})
vgp1b  gp1b  0  pulse({vsup} 0 0        {e} {e} {72n-e}    {tper})
vgp1d  gp1d  0  pulse(0 {vsup} 0        {e} {e} {74n-e}    {tper})
vgp1db gp1db 0  pulse({vsup} 0 0        {e} {e} {74n-e}    {tper})
vgp2   gp2   0  pulse(0 {vsup} 78n      {e} {e} {tph2-e}   {tper})
vgp2b  gp2b  0  pulse({vsup} 0 78n      {e} {e} {tph2-e}   {tper})
vgp2d  gp2d  0  pulse(0 {vsup} 80n      {e} {e} {tph2-e}   {tper})
vgp2db gp2db 0  pulse({vsup} 0 80n      {e} {e} {tph2-e}   {tper})
vghold ghold 0  pulse(0 {vsup} 0        {e} {e} {82n-e}    {tper})
vgholb gholb 0  pulse({vsup} 0 0        {e} {e} {82n-e}    {tper})
vgen   gen   0  pulse(0 {vsup} {ten}    {e} {e} {tph2+80n-ten-e} {tper})
vgenb  genb  0  pulse({vsup} 0 {ten}    {e} {e} {tph2+80n-ten-e} {tper})

* Chop clocks toggle 1 ns after EN falls, from the end of the reset period
* on, and the output pair follows 0.5 ns later.
.param tch={tper + 81n + tph2}
vgch   gch   0  pulse(0 {vsup} {tch}      {e} {e} {tper-e}   {2*tper})
vgchb  gchb  0  pulse({vsup} 0 {tch}      {e} {e} {tper-e}   {2*tper})
vgcho  gcho  0  pulse(0 {vsup} {tch+0.5n} {e} {e} {tper-e}   {2*tper})
vgchob gchob 0  pulse({vsup} 0 {tch+0.5n} {e} {e} {tper-e}   {2*tper})

rgp1   gp1   p1    50
rgp1b  gp1b  p1b   50
rgp1d  gp1d  p1d   50
rgp1db gp1db p1db  50
rgp2   gp2   p2    50
rgp2b  gp2b  p2b   50
rgp2d  gp2d  p2d   50
rgp2db gp2db p2db  50
rghold ghold hold  50
rgholb gholb holdb 50
rgen   gen   en    50
rgenb  genb  enb   50
rgch   gch   ch    50
rgchb  gchb  chb   50
rgcho  gcho  cho   50
rgchob gchob chob  50
