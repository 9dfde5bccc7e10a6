"""False trips of the deglitched flags: random against fixed-instant sampling, averaged over the disturbance's phase."""

import statistics


class GlitchError(Exception):
    pass


def read(lines, channels=4):
    """Each channel's decisions as (above, flag) pairs, from the lines "decision CHANNEL ABOVE FLAG"."""
    found = {index: [] for index in range(channels)}
    for line in lines:
        words = line.split()
        if not words or words[0] != "decision":
            continue
        if len(words) != 4 or words[2] not in ("0", "1") or words[3] not in ("0", "1"):
            raise GlitchError(f"cannot read {line!r}")
        try:
            index = int(words[1])
        except ValueError:
            raise GlitchError(f"cannot read {line!r}") from None
        if index not in found:
            raise GlitchError(f"channel {index} in {line!r}")
        found[index].append((words[2] == "1", words[3] == "1"))
    return found


def flagged(decisions, warm_up):
    """Share of the decisions after the warm-up at which the flag was set."""
    if len(decisions) <= warm_up:
        raise GlitchError(f"{len(decisions)} decisions, no more than the warm-up of {warm_up}")
    kept = decisions[warm_up:]
    return sum(flag for _, flag in kept) / len(kept)


def ratio(fixed, random, decisions):
    """Mean false-trip probability of fixed over random sampling, each a list over phases.

    With no false trip at all under random sampling, its probability is taken
    as one flagged decision in all those run, so the ratio is a lower bound.
    """
    if not fixed or not random:
        raise GlitchError("no phase was run")
    fixed_mean = statistics.mean(fixed)
    random_mean = statistics.mean(random)
    bound = random_mean == 0
    if bound:
        random_mean = 1 / decisions
    return fixed_mean / random_mean, fixed_mean, random_mean, bound
