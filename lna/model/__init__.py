"""Python model of dantest-uwb-lna, built from block simulations at one corner."""
