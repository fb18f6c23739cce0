"""IHP SG13G2 multiplexer and tri-state cells from SPICE netlists."""


def synth(path, rules=None, template=None):
    from .synthesis import synth as run

    return run(path, rules, template)


def __getattr__(name):
    if name == "Rules":
        from .rules import Rules

        return Rules
    raise AttributeError(name)


__all__ = ["Rules", "synth"]
