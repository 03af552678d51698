"""Clovane: 2.4 GHz derivative-superposition Gilbert-cell mixer on SKY130.

Python side of the IP:
  clovane.measure  reading ngspice tables, tone amplitudes, IIP3, polynomial fits
  clovane.trim     the test-mode trim program (code pick and gain prediction)
"""
