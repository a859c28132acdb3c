"""Sizing, drawing and sign-off of SPAD front ends on sky130."""

KIT = "sky130"
