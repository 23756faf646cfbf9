# div_tspc2 output duty at the slow corner

The first div_tspc2 sizing (1.2 um in the second stage, 1.5 um output PMOS) gave QB a duty of 37 % at
4.35 GHz at the slow corner. The rising edge of QB needs the second stage to discharge and then the
output PMOS to pull up, two delays against one for the falling edge. N2 and N3 were widened to 2 um and
P4 to 2 um, and the first stage now works to 5.5 GHz at the slow corner with an ideal clock.
