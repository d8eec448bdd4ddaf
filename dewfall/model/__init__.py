"""The loop model: the sampled loop, the time model, the logic's reference, the parts and the jitter."""
