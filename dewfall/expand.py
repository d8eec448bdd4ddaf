"""Expansion of merged parallel devices for the mismatch bench."""

import re


class ExpandError(ValueError):
    """A netlist that expand cannot read, or whose split would be ambiguous."""


GROUND = {"0", "gnd"}

# Node counts by device letter; a letter not here has all its words but the last read as nodes.
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
              "e": 4, "g": 4, "m": 4, "j": 3, "z": 3, "s": 4, "w": 2, "t": 4, "o": 4, "k": 0}

# Letters whose m we can copy: FinFETs and MOSFETs, and passives.
COPYABLE = {"n", "m", "r", "c", "l"}

_CWIRE = re.compile(r"^\{\s*(?:(\d+)\s*\*\s*)?cwire\s*(?:\*\s*(\d+)\s*)?\}$", re.I)
_WHOLE = re.compile(r"^\d+$")


def split_words(text):
    """Words of a device line: braces, parentheses and quotes hold their spaces, and `a = b`
    becomes one word `a=b`."""
    words, current, depth, quote = [], "", 0, ""
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = ""
        elif char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            depth += 1
            current += char
        elif char in "})":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise ExpandError(f"unbalanced brackets or quotes: {text.strip()}")
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def split_comment(text):
    """A line's text and its inline comment ($ or ; after a space), if any."""
    match = re.search(r"\s[$;]", text)
    if match:
        return text[:match.start()].rstrip(), text[match.start():].strip()
    return text.rstrip(), ""


class Device:
    """One element line of a netlist, with its nodes and its m."""

    def __init__(self, position, text, comment):
        self.position = position
        self.comment = comment
        self.words = split_words(text)
        self.name = self.words[0]
        self.letter = self.name[0].lower()
        self.params = [word for word in self.words[1:] if "=" in word]
        plain = [word for word in self.words[1:] if "=" not in word]
        self.m = None
        for word in self.params:
            key, value = word.split("=", 1)
            if key.lower() == "m":
                if self.letter == "x":
                    raise ExpandError(f"{self.name}: m on a subcircuit instance; put m on its device lines")
                if not _WHOLE.match(value) or int(value) < 1:
                    raise ExpandError(f"{self.name}: m={value} is not a whole number")
                self.m = int(value)
        if self.m is not None and self.letter not in COPYABLE:
            raise ExpandError(f"{self.name}: cannot copy a device of this kind with m")

        if self.letter in ("n", "x") or self.letter not in NODE_COUNT:
            self.nodes = plain[:-1]
        else:
            self.nodes = plain[:NODE_COUNT[self.letter]]

        self.wire = None
        if self.letter == "c" and self.m is None and len(plain) >= 3:
            match = _CWIRE.match(plain[2])
            if match:
                self.wire = int(match.group(1) or match.group(2) or 1)

    def touches(self):
        """The nets on which this device counts as a device (a wire load counts on its return
        node only)."""
        return self.nodes[1:] if self.wire is not None else self.nodes

    def copy(self, index, rename, value=None):
        """This line for copy `index` (0: the device itself), with nets renamed and m dropped."""
        words = [f"{self.name}_{index}" if index else self.name]
        for word in self.words[1:]:
            if "=" in word and word.split("=", 1)[0].lower() == "m":
                continue
            words.append(rename.get(word.lower(), word))
        if value is not None:
            words[3] = value
        line = " ".join(words)
        return f"{line} {self.comment}" if self.comment and index <= 1 else line


def logical_lines(text):
    """(first physical line, last physical line, joined text) for each line, joining `+`
    continuations."""
    physical = text.split("\n")
    result = []
    for number, line in enumerate(physical):
        if line.startswith("+") and result:
            first, _, joined = result[-1]
            result[-1] = (first, number, joined + " " + line[1:])
        else:
            result.append((number, number, line))
    return physical, result


def expand(text, deck=False):
    """The netlist with every device carrying m=K written as K separate devices.

    A group of K parallel units is written once with m=K on its device lines and {K*cwire} on
    each net inside the unit. That is exact at zero offset, but all copies of a device with m
    draw one threshold offset, so the mismatch bench expands them. A net is inner to a group
    when it is no port, ground or global and every device on it but its wire load carries the
    same m > 1. Each copy gets its own inner nets (net_1 .. net_K), and the {K*cwire} load
    becomes K loads of {cwire}. Every other net stays shared. With deck=True the first line is
    a title and passes unchanged. Raises ExpandError on what it cannot read or cannot split
    without ambiguity: m on a subcircuit instance, an m that is not a whole number, a scaled
    wire load on a shared net, an inner net with the wrong load, or a name that is taken.
    """
    physical, lines = logical_lines(text)
    if deck and lines:
        title = lines.pop(0)
        lines.insert(0, (title[0], title[1], "* " + title[2]))

    globals_ = set(GROUND)
    for _, _, line in lines:
        words = line.split()
        if words and words[0].lower() == ".global":
            globals_.update(word.lower() for word in words[1:])

    # the top level and each subcircuit
    scopes, stack, replace = [], [], {}
    top = {"ports": set(), "devices": []}
    scopes.append(top)
    in_control = False
    for index, (_, _, line) in enumerate(lines):
        stripped = line.strip()
        lower = stripped.lower()
        if in_control:
            in_control = not lower.startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".subckt"):
            words = split_words(split_comment(stripped)[0])
            ports = set()
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.add(word.lower())
            scope = {"ports": ports, "devices": []}
            scopes.append(scope)
            stack.append(scope)
            continue
        if lower.startswith(".ends"):
            if not stack:
                raise ExpandError(f".ends with no .subckt: {stripped}")
            stack.pop()
            continue
        if stripped.startswith("."):
            continue
        body, comment = split_comment(stripped)
        if not body:
            continue
        device = Device(index, body, comment)
        (stack[-1] if stack else top)["devices"].append(device)
    if stack:
        raise ExpandError(".subckt with no .ends")

    for scope in scopes:
        replace.update(_expand_scope(scope, globals_))

    out = []
    for index, (first, last, line) in enumerate(lines):
        if index in replace:
            out.extend(replace[index])
        else:
            out.extend(physical[first:last + 1])
    return "\n".join(out)


def _expand_scope(scope, globals_):
    """Replacement lines, by line index, for one scope's merged devices."""
    devices = scope["devices"]
    outside = scope["ports"] | globals_

    on_net, loads = {}, {}
    for device in devices:
        for node in device.touches():
            on_net.setdefault(node.lower(), []).append(device)
        if device.wire is not None:
            loads.setdefault(device.nodes[0].lower(), []).append(device)
    nets = set(on_net) | set(loads)

    inner = {}
    for net in nets:
        if net in outside:
            continue
        found = {device.m for device in on_net.get(net, [])}
        if len(found) == 1 and None not in found and min(found) > 1:
            inner[net] = found.pop()

    for net, wires in loads.items():
        scaled = [device for device in wires if device.wire > 1]
        if net in inner:
            if len(wires) > 1:
                raise ExpandError(f"inner net {net} of a group with m={inner[net]} carries {len(wires)} wire loads")
            if wires[0].wire != inner[net]:
                raise ExpandError(f"inner net {net} of a group with m={inner[net]} carries "
                                  f"{wires[0].wire} wire loads ({wires[0].name}); it needs {inner[net]}")
        elif scaled:
            users = ", ".join(sorted(device.name for device in on_net.get(net, []))) or "nothing"
            raise ExpandError(f"{scaled[0].name} puts {scaled[0].wire} wire loads on {net}, but {net} "
                              f"is not inner to one merged group (it is touched by {users})")

    replace = {}
    for device in devices:
        if device.wire is not None and device.nodes[0].lower() in inner:
            net = device.nodes[0].lower()
            copies = range(1, inner[net] + 1)
            replace[device.position] = [
                device.copy(i, {net: f"{device.nodes[0]}_{i}"}, "{cwire}") for i in copies]
        elif device.m == 1:
            replace[device.position] = [device.copy(0, {})]
        elif device.m is not None:
            rename = {}
            for node in device.nodes:
                if node.lower() in inner:
                    rename[node.lower()] = node
            copies = range(1, device.m + 1)
            replace[device.position] = [
                device.copy(i, {key: f"{value}_{i}" for key, value in rename.items()}) for i in copies]

    kept = {device.name.lower() for device in devices if device.position not in replace}
    made = {line.split()[0].lower() for lines in replace.values() for line in lines}
    if made & kept:
        raise ExpandError(f"a copy's name is already used: {sorted(made & kept)[0]}")
    made_nets = {f"{net}_{i}" for net, count in inner.items() for i in range(1, count + 1)}
    if made_nets & nets:
        raise ExpandError(f"a copy's net name is already used: {sorted(made_nets & nets)[0]}")
    return replace

