# Loop model hung when a Verilated controller was destroyed

The first `settle` run never ended. Each Verilated `loop_ctrl` had its own
`VerilatedContext`, owned next to the model, and the run builds one model for
the pre-run and another for the settling run. Destroying the first one hung in
`VerilatedScope::~VerilatedScope`, waiting on a mutex inside
`VerilatedContextImp::scopeErase`. The scopes are registered because the
Verilator configuration makes a few filter registers public, and Verilator
unregisters them through the thread's current context rather than the one the
model was built in, which by then was another model's or gone.

Every Verilated model now lives in one context that is created on first use
and never destroyed. Runs that build many controllers in turn (the relock
tours build twelve) end normally, and each model's `final()` is still called.
