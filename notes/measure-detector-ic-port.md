# Detector sweep's initial condition was ignored

The detector sweep set `.ic v(xlast.qb)` to start the TSPC halver with QB high, and ngspice logged
"IC on non-existent node, ignored", because QB is a port of `div_tspc2` and its net is `divb` in the
deck. The sweep had only worked because the operating point happened to leave QB high. The
condition is now set on `divb`.
