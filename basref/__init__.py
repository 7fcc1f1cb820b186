"""basref: production trim, simulated tester and model of the basref 1.2 V reference buffer."""
