"""Ocelx, a 3.3 V asynchronous cell library for IHP SG13G2."""
