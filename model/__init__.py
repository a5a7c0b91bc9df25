"""Behavioural model of the channel's errors and noise, fed by the benches' parameter file."""
