"""Sampled z-domain model of the kettle-sampler loop."""
