"""FFE slice map"""

SLICES = 30
SEGMENT_SLICES = 15
SEGMENTS = SLICES // SEGMENT_SLICES
PRE_MAX = 4
POST_MAX = 8

# two-bit select of a slice, (selK_1, selK_0)
SELECTS = {"main": (0, 0), "pre": (0, 1), "post": (1, 0)}
TAPS = ("pre", "post", "main")


def check_setting(pre, post):
    if not (isinstance(pre, int) and isinstance(post, int)):
        raise TypeError(f"FFE setting pre {pre!r} post {post!r} must be whole slice counts")
    if not 0 <= pre <= PRE_MAX or not 0 <= post <= POST_MAX:
        raise ValueError(f"FFE setting pre {pre} post {post} is out of range")


def slice_taps(pre, post):
    """Tap of every slice K: pre slices first, then post, then main."""
    check_setting(pre, post)
    return ["pre" if index < pre else "post" if index < pre + post else "main" for index in range(SLICES)]


def tap_selects(pre, post):
    """(selK_1, selK_0) of every slice K, as the ffe_taps logic drives them."""
    return [SELECTS[tap] for tap in slice_taps(pre, post)]


def groups(pre, post):
    """Slices with the same segment and tap, as (segment, tap, first slice, count), in slice order."""
    found = []
    for index, tap in enumerate(slice_taps(pre, post)):
        segment = index // SEGMENT_SLICES
        if found and found[-1][0] == segment and found[-1][1] == tap:
            segment_, tap_, first, count = found[-1]
            found[-1] = (segment_, tap_, first, count + 1)
        else:
            found.append((segment, tap, index, 1))
    return found
