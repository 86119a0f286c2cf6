Floating follower source stalled the model bench's operating point
===================================================================

Symptom
-------

With the GP preset follower XMFA's well tied to its own source, ``signoff sim
signoff/driverail.toml model --corner ff_hot`` on commit 0514ea0 stopped with
"Warning: Dynamic gmin stepping failed" in the transistors' open-loop deck.
ngspice then found the operating point by source stepping, but the model
bench counts any failed step as a failed run.

Cause
-----

Once the gates are released, XMFAS opens and XMFA's source SFA is joined to
nothing but the off switch and XMFA itself. With the well on SFA too, the
node and its well float together, and at 125 C the solver has no DC path to
start from.

Fix
---

XMFA's well sits on GP. SFA then keeps a DC path through its junction to the
well, and the operating point converges by the first gmin stepping at every
corner. While the presets hold, SFA sits within the switch's drop of GP, so
the well's bias barely moves the preset. The well on VDD also converged, but
its body effect set GP's preset deeper, and release_residual at VDD/2 rose to
0.47 pC at ff_cold and 0.46 pC at ss_cold.
