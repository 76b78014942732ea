"""Sampled loop model of lockhalfstep and the reference rules of its logic."""
