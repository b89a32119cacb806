# Predriver bench stopped at its last time point

The first predriver bench ran its transient with a 2 ps print step and stopped with "timestep too small" on the last time point at the typical corner. Without a maximum step, ngspice caps the step at the print step, so the bench had set a global 2 ps limit. A 20 ps print step removed the failure and leaves the time step to the integrator.
