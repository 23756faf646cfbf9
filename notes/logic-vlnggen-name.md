# vlnggen library name

vlnggen names the library after the first argument that ends in `.v`. With only `.sv`
sources it wrote a hidden file called `.so` in the build folder. The `cosim` target now writes
`build/cosim/pistil_cosim.v`, which includes the sources, and passes `-sv`, so the library is
`build/cosim/pistil_cosim.so`.
