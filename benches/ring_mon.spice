* the monitor cell on IB_MON, REF at its duty from t = 0, BYP low
VREFCK REF 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VBYP BYP 0 0
RLHREF REF LD 10k
RLLREF REF 0 10k
RLLBYP BYP 0 10k
XMON @MON@ monitor
* every node at a settled run's state: from an operating point the line holds no edge in flight, and
* its first cycle kicks the servo. a first run starts at the held nodes with the latches cleared.
@MONIC@
