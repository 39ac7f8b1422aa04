Comparisons in ngspice control scripts
======================================

In a control block, a comparison written as ``let x = a > b`` is read as an output redirection.
The command then assigns ``a`` to ``x`` and writes a file named ``b`` into the run folder, and no error is printed.
The pd, div8 and dcc_cmp testbenches therefore use the operators ``gt``, ``lt`` and ``ne`` in every ``let`` and ``if``.
