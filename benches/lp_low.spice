* Main mode: every bench of signoff/hawfold.toml holds lp low. The low-power configuration
* sets lp from its corners instead.
.param lp=0
