"""Divided clock frequency counter (shevrin_freq_counter)"""

# The edge count's top, 13 bits
COUNT_MAX = 8191

# Reference cycles from a start to the window, and the window's last cycle, short and long
SETTLE_LAST = 7
WINDOW_LAST = (127, 1023)
DRAIN_LAST = 63


def divided_count(o, n, div_rises):
    """Count the divided clock edges of the interval, which see the window and the gate of the last edge.

    The edge counter is clocked only while the counter runs, its synchroniser always."""
    sync0, sync1, edges = o.window_sync0, o.window_sync1, o.edges
    for _ in range(div_rises):
        if o.counting:
            if sync1:
                edges = (edges + 1) & COUNT_MAX
            elif sync0:
                edges = 0
        sync0, sync1 = o.window, sync0
    n.window_sync0, n.window_sync1, n.edges = sync0, sync1, edges
    return edges


def reference_count(o, n, sync1, edges):
    """The reference side, clocked from a start until its done pulse has cleared, beside its synchroniser."""
    n.done_sync0 = sync1
    n.done_sync1 = o.done_sync0
    if not (o.count_start or o.phase != 0 or o.count_done):
        return
    n.count_done = 0
    phase = o.phase
    if phase == 0:
        if o.count_start:
            n.counting = 1
            n.phase = 1
            n.counter_timer = 0
            n.long_held = o.count_long
    elif phase == 1:
        if o.counter_timer == SETTLE_LAST:
            n.phase = 2
            n.counter_timer = 0
            n.window = 1
            n.seen = 0
        else:
            n.counter_timer = o.counter_timer + 1
    elif phase == 2:
        if o.done_sync1:
            n.seen = 1
        if o.counter_timer == WINDOW_LAST[o.long_held]:
            n.phase = 3
            n.counter_timer = 0
            n.window = 0
        else:
            n.counter_timer = o.counter_timer + 1
    else:
        if not o.done_sync1 or o.counter_timer == DRAIN_LAST:
            n.counting = 0
            n.phase = 0
            n.count_done = 1
            n.count = edges if (o.seen and not o.done_sync1) else 0
        else:
            n.counter_timer = o.counter_timer + 1
