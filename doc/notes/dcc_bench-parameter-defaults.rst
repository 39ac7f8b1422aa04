Parameter defaults in the dcc testbenches
=========================================

bench/run writes the parameters given on its command line into header.sp.
ngspice keeps the last definition of a parameter, so a default set after the include of header.sp silently replaces the value given on the command line.
The testbenches set their defaults (fin, duty, code, ncyc) above the include, and derive the other values (per, t_switch) below it.
