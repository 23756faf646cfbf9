# cml2cmos with a mirror-loaded pair

The first converter was an NMOS pair with a PMOS mirror load and an rppd tail, followed by two
inverters. At the slow corner the divider's output common mode of about 0.9 V left the tail at 0.1 V,
the pair drew 0.2 mA, and the mirror node sat well below the inverter's trip point. The clock reached
only 0.57 V at 8.7 GHz input and its duty was 38 % at 7.4 GHz. It was replaced by cap_cmim coupling
into two self-biased inverters, which put the input at the trip point at every corner.
