import argparse
import functools

VECTORS = range(64)
PRODUCTS = 3

# BUDGET FIGURES
PERIOD_NS = 7.75  # lower bound of the chain's rated period
SECONDS_PER_US = 20.0  # ngspice on a 28-device adder at a 20 ps largest step
DEVICE_SCALE = 3  # chain of about 84 devices, an estimate
CORNERS = 6
CORES = 2


def pair(vector, index):
    shift = 4 - 2 * index
    return (vector >> (shift + 1)) & 1, (vector >> shift) & 1


def product(vector):
    result = 0
    for index in range(PRODUCTS):
        a, w = pair(vector, index)
        result = (result << 1) | (1 - (a ^ w))
    return result


def other_products(vector, index):
    value = product(vector)
    return tuple((value >> (PRODUCTS - 1 - j)) & 1 for j in range(PRODUCTS) if j != index)


def step_items(before, after):
    items = {("vector", after)}

    old, new = product(before), product(after)
    if old != new:
        items.add(("pair", old, new))

    # One-input flips of one product
    changed = before ^ after
    for index in range(PRODUCTS):
        mask = 3 << (4 - 2 * index)
        if changed and not changed & ~mask:
            source, target = pair(before, index), pair(after, index)
            if source[0] ^ source[1] != target[0] ^ target[1]:
                items.add(("flip", index, other_products(before, index), source, target))

    return items


@functools.cache
def all_steps():
    return {(before, after): frozenset(step_items(before, after))
            for before in VECTORS for after in VECTORS if before != after}


@functools.cache
def required_items():
    items = {("vector", vector) for vector in VECTORS}
    for step in all_steps().values():
        items |= step
    return frozenset(items)


def needs_own_step(item):
    # A product change of one bit comes free with a flip; the others cost a step each.
    if item[0] == "flip":
        return True
    return item[0] == "pair" and bin(item[1] ^ item[2]).count("1") > 1


def walk(start=0):
    """Input vectors (bits A0 W0 A1 W1 A2 W2, A0 first) that visit all 64 vectors, make every one-input
    change of (A_i, W_i) that flips P_i = !(A_i ^ W_i), from each source pair and with the other four
    inputs held, under each of the four states of the other two products, and step between every
    ordered pair of distinct product vectors."""
    steps = all_steps()
    covering = {}
    for step, items in steps.items():
        for item in items:
            covering.setdefault(item, []).append(step)

    # Costly items still open from each vector
    open_items = set(required_items())
    waiting = dict.fromkeys(VECTORS, 0)
    for item in open_items:
        if needs_own_step(item):
            for before, _ in covering[item]:
                waiting[before] += 1

    def close(items):
        for item in items & open_items:
            open_items.discard(item)
            if needs_own_step(item):
                for before, _ in covering[item]:
                    waiting[before] -= 1

    # Greedy walk
    result = [start]
    close({("vector", start)})
    while open_items:
        current = result[-1]
        best_key, best = None, None
        for after in VECTORS:
            if after == current:
                continue
            new = steps[current, after] & open_items
            key = (sum(map(needs_own_step, new)), len(new), waiting[after])
            if best_key is None or key > best_key:
                best_key, best = key, after
        close(steps[current, best])
        result.append(best)

    return result


def missing(sequence):
    """Required items that the sequence does not cover, then every entry that is not a vector."""
    invalid = [("invalid", position, value) for position, value in enumerate(sequence)
               if type(value) is not int or value not in VECTORS]
    bad = {position for _, position, _ in invalid}

    covered = set()
    if sequence and 0 not in bad:
        covered.add(("vector", sequence[0]))
    for position in range(1, len(sequence)):
        if position in bad or position - 1 in bad or sequence[position] == sequence[position - 1]:
            continue
        covered |= all_steps()[sequence[position - 1], sequence[position]]

    return sorted(required_items() - covered, key=repr) + invalid


def budget(steps):
    simulated_us = steps * PERIOD_NS / 1000
    per_corner = simulated_us * SECONDS_PER_US * DEVICE_SCALE
    return {
        "simulated_us": simulated_us,
        "cpu_s_per_corner": per_corner,
        "cpu_s": per_corner * CORNERS,
        "wall_s": per_corner * CORNERS / CORES,
    }


def main():
    parser = argparse.ArgumentParser(description="chain_xnfa first-stage input walk and its budget")
    parser.add_argument("--list", action="store_true", help="print the vectors, A0 first")
    arguments = parser.parse_args()

    vectors = walk()
    steps = len(vectors) - 1
    if arguments.list:
        for vector in vectors:
            print(format(vector, "06b"))
        return 0

    items = required_items()
    kinds = {kind: sum(1 for item in items if item[0] == kind) for kind in ("vector", "flip", "pair")}
    gaps = missing(vectors)
    print(f"walk: {len(vectors)} vectors, {steps} steps")
    print(f"items: {kinds['vector']} vectors, {kinds['flip']} product flips, "
          f"{kinds['pair']} product pairs, {len(gaps)} missing")

    print(f"assumed: period {PERIOD_NS} ns, {SECONDS_PER_US:g} s per simulated us for 28 devices, "
          f"x{DEVICE_SCALE} for the chain (estimate), {CORNERS} corners, {CORES} cores")
    for label, count in (("walk", steps), ("all 64 x 63 transitions", 64 * 63)):
        figures = budget(count)
        print(f"{label}: {count} steps, {figures['simulated_us']:.2f} us per corner, "
              f"{figures['cpu_s_per_corner']:.0f} s per corner, {figures['cpu_s']:.0f} s for all corners, "
              f"{figures['wall_s']:.0f} s ({figures['wall_s'] / 60:.1f} min) on {CORES} cores")

    return 1 if gaps else 0


if __name__ == "__main__":
    raise SystemExit(main())
