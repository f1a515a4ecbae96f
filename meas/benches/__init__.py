"""Post and command scripts of the sign-off benches."""
