class KrailError(Exception):
    pass
