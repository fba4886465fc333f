# Clock cells tied to ready stopped the phase benches

The phases_current and phases_range benches load clk with the two cells that sit on it in the wake logic.
With the reset pin of the counter stage and the gate pin of the clock gate tied to the reference's ready
output, every run stopped on 'timestep too small' at a reference node (vn, enb) within 50 us to 200 us.
The same decks with a 50 ns step ceiling also showed pure trapezoidal integration ringing on the cell
nodes, with the supply current changing sign at every step.

Fix: those pins come from registers in the running logic, so a source of their own holds them high in
both benches, and the benches use a 5 ns step ceiling. The sign-off options set xmu = 0.4, which damps
the step-to-step ringing of trapezoidal integration on stiff nodes.
