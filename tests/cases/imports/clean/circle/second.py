"""Second"""


def later():
    from circle import third
    return third
