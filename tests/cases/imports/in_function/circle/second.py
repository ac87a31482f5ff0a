"""Second"""


def later():
    from circle import first
    return first
