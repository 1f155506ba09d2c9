# Operating point of the whole PLL

The transistor run's operating point failed in gmin stepping, source stepping and the transient operating point alike. The same deck converged with the divider's ck tied low, and the ring with its DAC converged alone with ck at 0 V, stage 1 pulled apart and stage 3 at the rails. The Newton iteration wandered through states in which ck sat near the divider's threshold. The deck now gives nodesets for ck and the reset state of stages 1 and 3, and the operating point converges in about 17 s. The settling run, which has no ring, uses ngspice's transient operating point (`.option optran`) because its counter latches and the controller's bridges did not converge otherwise.
