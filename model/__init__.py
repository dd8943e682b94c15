"""kanto-clock's phase-domain model: parameters from the block benches at a corner, figures out.

What is approximate, and where it is said: the linear loop is continuous-time (model.loop); the
simulation is noise-free and takes the ring as linear in VCTRL within its band (model.loop); random
jitter is an estimate from `.noise` and sensitivities, with the ring's ISF taken at one band and gated
pump noise as its duty times its PSD (model.noise); the output phase for spurs and the residue is
sampled once a reference cycle (model.figures); the LMS follows the architecture's update, not yet an
RTL of it (model.lms).
"""
