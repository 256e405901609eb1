from operator import mul

RATIOS = (64, 128, 256, 512)  # R for DEC_RATIO 0 to 3
WIDTH = 28
STARTUP = 2  # output instants after a restart whose words are not valid


def code(ratio):
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} is not one of {', '.join(map(str, RATIOS))}")
    return RATIOS.index(ratio)


def taps(ratio):
    """Integer sinc3 response, 3R - 2 taps summing to R^3, newest bit first."""
    code(ratio)
    box = [1] * ratio
    response = box
    for _ in range(2):
        longer = [0] * (len(response) + ratio - 1)
        for start, value in enumerate(response):
            for offset in range(ratio):
                longer[start + offset] += value
        response = longer
    return response


def run(bits, changes):
    """Valid words of the decimator as (clock, word) pairs.

    bits[0] is sampled at clock 1, the first rising edge after reset. changes lists
    (clock, ratio) pairs in clock order, the first at clock 1: from that clock on the
    ratio pins select R = ratio. Each clock whose ratio differs from the clock before
    restarts the filter with its own bit as the first. The clock of a word is the edge
    that registers it, after which valid is high for one clock.
    """
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if not changes or changes[0][0] != 1:
        raise ValueError("the first ratio must hold from clock 1")
    clocks = [clock for clock, _ in changes]
    if any(later <= earlier for earlier, later in zip(clocks, clocks[1:])):
        raise ValueError("ratio changes must be in clock order")

    # SEGMENTS
    # A change to the ratio already in force is no change
    starts = []
    for clock, ratio in changes:
        code(ratio)
        if not starts or ratio != starts[-1][1]:
            starts.append((clock, ratio))
    ends = [clock for clock, _ in starts[1:]] + [len(bits) + 1]

    # WORDS
    result = []
    for (first, ratio), end in zip(starts, ends):
        response = taps(ratio)
        stream = bits[first - 1:end - 1]
        for instant in range(STARTUP + 1, len(stream) // ratio + 1):
            last = instant * ratio  # bits since the restart, the newest last
            window = stream[last - len(response):last][::-1]
            result.append((first - 1 + last, sum(map(mul, response, window))))
    return result


def words(bits, ratio):
    """Valid words of a stream at one ratio from the first clock after reset."""
    return [word for _, word in run(bits, [(1, ratio)])]
