"""Post scripts of the benches that signoff runs."""
