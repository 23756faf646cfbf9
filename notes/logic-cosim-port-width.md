# d_cosim ports wider than 32 bits

The first top had one 38-bit output vector (coarse code, thermometer and dither bits). The
Verilator shim in ngspice tests and sets each bit with a shifted `int`, so any bit above 31 of a
port is read as a lower bit, which was found by reading the shim source before any run. The top
now has one 26-bit input vector and two output vectors, `status[12:0]` and `bank[31:0]`.
Verilator lists ports by storage size, so `status` comes first on the d_cosim instance.
