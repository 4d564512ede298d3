"""gm/ID tables"""

FORMAT = 2


class TableError(Exception):
    pass
