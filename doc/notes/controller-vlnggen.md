# vlnggen and .sv sources

The first `ngspice vlnggen` build of the controller reported success but left no `rakkel_ctrl_cosim.so`. The script names its library after the first argument that ends in `.v`, and with only `.sv` sources the name came out empty, so the library was written as a hidden file `.so` in the current folder. `cosim/Makefile` now links the wrapper into a scratch folder as `rakkel_ctrl_cosim.v`, runs vlnggen there and moves the library to `build/cosim`. Because ngspice exits 0 when the script fails, the Makefile also checks that the library exists.
