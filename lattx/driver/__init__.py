"""Composition of the transmit driver from the primitives' cells."""
