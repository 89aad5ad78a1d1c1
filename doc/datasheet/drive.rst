.. Single-sided locking range in I_inj/I_osc and Q against transistor sweeps, with their run.
