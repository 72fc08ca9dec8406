# ---------------------------------------------------------------------------
# chopseq.py  reference chopper sequence of chopgen
# ---------------------------------------------------------------------------
import numpy as np

SEED = 0x2A5
TAPS = (9, 6)
SYNC_EDGES = 2


def sequence(edges, seed=SEED, taps=TAPS):
    """ch (1 straight, 0 crossed) after each clock edge counted from the release of rst_n."""
    if not 0 < seed < 1024:
        raise ValueError("the seed must be a nonzero 10-bit value")
    lfsr, phase, sign, ch = seed, 0, 1, 1
    out = []
    for edge in range(edges):
        if edge >= SYNC_EDGES:
            nxt = (phase + 1) & 3
            if nxt == 0:
                msb = (lfsr >> 9) & 1
                feedback = ((lfsr >> taps[0]) ^ (lfsr >> taps[1])) & 1
                lfsr = ((lfsr << 1) | feedback) & 0x3FF
                sign = ch = msb
            else:
                ch = sign ^ (nxt >> 1)
            phase = nxt
        out.append(ch)
    return np.array(out, dtype=int)


def transitions(ch):
    ch = np.asarray(ch)
    return int(np.count_nonzero(ch[1:] != ch[:-1]))


def transition_signal(ch):
    """ct(n) = (1 - ch(n) ch(n-1)) / 2 on the +1/-1 sequence; ct(0) = 0."""
    signed = 2 * np.asarray(ch) - 1
    ct = np.zeros(len(signed), dtype=int)
    ct[1:] = (1 - signed[1:] * signed[:-1]) // 2
    return ct
