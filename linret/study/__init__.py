"""Studies: sizing, column characterisation, step cap."""
