Early return in the behavioural line
====================================

The first behavioural line returned from its delay function early while the selects were still unknown. Run alone in vvp it gave the right delay on every edge. Under d_cosim only the first call computed the delay, and every later call returned 0 at once, so the line stand-in had no delay after the first edge and the settling run could not move the feedback edge. The function now has a single exit and tests for a missing select through the one-hot count, and the loop bench fails a run whose log shows the stand-in stopping.
