"""IHP SG13G2 multiplexer and tri-state cells from SPICE netlists."""


def synth(path, rules=None, template=None):
    """The routed cell of a netlist file.

    rules is a Rules object, the path of a rule table, or None for the project's rules/sg13g2.toml, and
    template is the path of a row template, or None for templates/sg13g2_row.toml. The defaults and the
    catalogue are found in the project folder whatever the working folder is. Given paths, the netlist's
    among them, are taken from the working folder.
    """
    from .synthesis import synth as run

    return run(path, rules, template)


def __getattr__(name):
    if name == "Rules":
        from .rules import Rules

        return Rules
    raise AttributeError(name)


__all__ = ["Rules", "synth"]
