# ==============================================================================
# cap_inside_bounds.params.tcl  Capacitors just inside every side and area bound
# ==============================================================================

block caps
ports VSS A B

device  C1    cap   w 1.14  l 1.141 p A n VSS
device  C2    cap   w 1.141 l 1.14  p B n VSS
device  C3    cap   w 75    l 75    p A n B
device  C4    cap   w 1000  l 1.14  p A n VSS
device  C5    cap   w 1.14  l 1000  p B n VSS
