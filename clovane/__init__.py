"""Clovane: a 2.4 GHz derivative-superposition Gilbert-cell mixer on SKY130."""
