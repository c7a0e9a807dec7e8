Simulation cost
===============

Each whole-circuit run is one ngspice process on one thread, with the
sequencer's RTL in d_cosim through Verilator. The device equations take about
90% of a run and the co-simulation 2% to 5%. ``.option xtrtol=7`` keeps the
truncation-error tolerance that an XSPICE device would otherwise cut to 1,
which costs four times the run time at the same trip points.

The rig's clock has tanh-shaped 5 ns edges through 50 Ω, so that it sets no
breakpoints. Each corner of a PULSE source made ngspice cut its step to a
tenth, which cost half the time points of a run (Design failures,
"Whole-circuit runs spent half their time points on the clock's corners").

The times below are the user CPU times of hand reruns of decks written by
``signoff sim`` on commit 1aacdcc, three runs side by side, extracted core.

.. list-table::
   :header-rows: 1

   * - deck
     - tt
     - slow
     - fast
   * - trip (144.5 µs, vcm 0.3 V, sample 1)
     - 31.5 s
     - 33.4 s
     - 35.0 s
   * - main (76 µs)
     - 15.8 s
     - 14.5 s
     - 14.9 s
   * - dvdt
     - 26.6 s
     - 26.7 s
     - 26.3 s

Every whole-circuit run is within the 40 s of one core that the plan allows.
The delay deck sets breakpoints every 0.25 ns for 1 µs after its input step
and takes about 12 s. The supply bench's logic deck is the longest run by far
(Supply current). The OpenROAD flow takes about a minute on two cores, and
``make test`` runs it twice, once to build the sequencer's transistor netlist
and once as the flow bench.
