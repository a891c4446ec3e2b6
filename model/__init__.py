"""Behavioural model of the BOTAR receiver, one module a quantity, from the model bench's parameters."""
