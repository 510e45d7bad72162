"""A small Liberty reader: groups, attributes and tables (thin glue for checks).

parse(text) -> Group('library', [name]) with .attrs {name: value or [values]}
and .groups [Group].  Comments /* */ and line continuations are handled;
values keep their quotes stripped.
"""
import re


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        if len(g) != 1:
            raise KeyError("%s %s: %d found in %s %s" % (kind, name, len(g), self.kind, self.args))
        return g[0]


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pos = 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError("Liberty: cannot read at %r" % text[pos:pos + 40])
            return
        pos = m.end()
        q, p, w = m.groups()
        if q is not None:
            yield ("s", q[1:-1])
        elif p is not None:
            yield ("p", p)
        elif w is not None:
            yield ("s", w)


def parse(text):
    toks = list(tokens(text))
    i = 0

    def args():
        nonlocal i
        out = []
        assert toks[i] == ("p", "(")
        i += 1
        while toks[i] != ("p", ")"):
            if toks[i][0] == "s":
                out.append(toks[i][1])
            i += 1
        i += 1
        return out

    def body(g):
        nonlocal i
        while toks[i] != ("p", "}"):
            name = toks[i][1]; i += 1
            if toks[i] == ("p", ":"):
                i += 1
                g.attrs[name] = toks[i][1]; i += 1
                if toks[i] == ("p", ";"):
                    i += 1
            else:
                a = args()
                if toks[i] == ("p", "{"):
                    i += 1
                    sub = Group(name, a)
                    body(sub)
                    g.groups.append(sub)
                    i += 1
                else:
                    g.attrs.setdefault(name, a if len(a) != 1 else a[0])
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1

    kind = toks[0][1]; i = 1
    a = args()
    lib = Group(kind, a)
    assert toks[i] == ("p", "{")
    i += 1
    body(lib)
    return lib


def table(g):
    """(index_1, index_2 or None, values [[...]]) of a table group, floats."""
    def nums(v):
        if isinstance(v, list):
            v = ",".join(v)
        return [float(x) for x in v.replace(",", " ").split()]
    i1 = nums(g.attrs["index_1"])
    i2 = nums(g.attrs["index_2"]) if "index_2" in g.attrs else None
    vals = g.attrs["values"]
    rows = vals if isinstance(vals, list) else [vals]
    return i1, i2, [nums(r) for r in rows]
