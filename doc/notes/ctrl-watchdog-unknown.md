# ctrl: the reference watchdog's counters unknown after reset

What failed: the Icarus reset test (benches/logic/reset.py, 2026-12-20) read LOL unknown for the first 150 ns, and for 2 us when DIV was silent after reset. The watchdog's counters are cleared asynchronously by REF's level. A clear that is already high when simulation starts gives no edge, so a counter could stay unknown until REF next changed.

Cause: the counters' clears are levels of REF, and RSTN was folded into them. In the simulator the clear's rise at time 0 can come before the flop's process waits for it.

Fix: the clears take the DIV domain's synchronised reset instead of RSTN, and the watchdog's flag is gated until REF, sampled in the DIV domain, has changed level three times after reset. Both counters have then been cleared by a real REF edge. The reset test reads unknown_outputs = 0.
