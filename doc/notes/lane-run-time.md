# Lane: first run timed out

The first lane run stopped at the bench's 25-minute limit without a result. Two causes were found
by timing 8 ns pieces of the same deck by hand at typical:

- The deck held both a `.tran` line and `run` in its control block. In batch mode ngspice then
  runs the transient twice, once for the control block and once at the end.
- The deck has about 2,550 PSP transistors (the sixteen bit clock buffers alone are about 1,050)
  and 5,300 nodes, so one Newton iteration costs about 30 ms. A 5 ps print step limits the time
  step as well; 10 ps cut the run by a third. KLU and a looser reltol gave no gain.

We moved the transient into the control block, set the print step to 10 ps, and cut the run to
115 ns (28 ns of settling and 17 compared words). The lane then took 28 CPU-minutes at typical
on a loaded machine, and the bench's limit is 60 minutes. The spine and clock-receiver decks had
the same double run and were changed the same way.
