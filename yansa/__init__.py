"""Yansa measurement code: rawfiles, cell margins, AWNM and write-yield statistics.

  rawfile  ngspice rawfiles as name -> array
  margins  write noise margin and read SNM lobes from two transfer curves
  awnm     linear range of WNM in WL, its slope, and the accelerated WNM
  stats    maximum-likelihood mean and sigma, write-failure probability, yield
"""
