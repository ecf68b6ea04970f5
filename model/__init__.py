"""Model of the reference's errors and noise, from block benches at one corner."""


class ModelError(Exception):
    pass
