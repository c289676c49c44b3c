"""Typed layout primitives for the SKY130 1.8 V devices, and the tiles built from them."""
