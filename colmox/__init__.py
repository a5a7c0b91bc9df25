"""colmox readout macro: measurement and model code."""
