"""Bit-true model of the logic's CIC2 by 8, for checking dout against the rings' own counts."""
import numpy as np

WIDTH = 16


class CicError(ValueError):
    pass


def cic2(difference, valid, frame_start):
    """dout after each sampling edge, given what the decimator's registers see at that edge.

    Two integrators run on every valid edge; a frame start samples the second and passes it
    through two differentiators, so dout changes one edge after its frame starts. Arithmetic
    wraps at 16 bits as in the logic, and dout is read as a signed word.
    """
    difference = np.asarray(difference)
    valid, frame_start = np.asarray(valid), np.asarray(frame_start)
    if not difference.size == valid.size == frame_start.size:
        raise CicError("difference, valid and frame_start differ in length")
    if difference.size == 0:
        raise CicError("no sampling edge given")
    if not np.all(np.isin(valid, (0, 1))) or not np.all(np.isin(frame_start, (0, 1))):
        raise CicError("valid and frame_start must be 0 or 1")
    if not np.all(np.equal(np.mod(difference, 1), 0)):
        raise CicError("the difference must be whole steps")
    mask = (1 << WIDTH) - 1
    integrator1 = integrator2 = sampled = comb1 = comb1_last = dout = 0
    out = np.zeros(difference.size, dtype=np.int64)
    for edge, (step, counted, frame) in enumerate(zip(difference.astype(np.int64), valid, frame_start)):
        # every register takes its value from before the edge
        if frame:
            sampled, comb1, comb1_last, dout = (integrator2, (integrator2 - sampled) & mask, comb1,
                                                (comb1 - comb1_last) & mask)
        if counted:
            integrator1, integrator2 = (integrator1 + int(step)) & mask, (integrator2 + integrator1) & mask
        out[edge] = dout - (1 << WIDTH) if dout >= 1 << (WIDTH - 1) else dout
    return out
