# Logic bench cases

from harness import (AUTO_RECAL, BAND, CAL_DONE, CAL_FAIL, COUNT_CYCLES, CTRL, DCC, ENABLE, LOCK, LOCK_COUNT,
                     LOCK_WAIT, LOL, MANUAL_BAND, RESTART, SEARCH_CYCLES, SEARCH_TOLERANCE, SLACK_CYCLES,
                     START_CYCLES, STATUS, TRIAL_CYCLES, WAIT_CYCLES, Harness, band_frequencies, bench_case,
                     delayed, load_case, search_result)

PHASES = (0.125, 0.375, 0.625, 0.875)

# The lock detector skips the two samples that its synchronisers took before
# the loop closed, and needs at least four clean ones
SYNC_IDLE = 2
FEWEST_CLEAN = 4

# Of 32 reference phases swept at tt, this one left vctrl above the window
# longest after the loop's first correction
RINGING_PHASE = 0.1875

# A band that cannot lock, and a slower neighbour this far below the target at
# vpark, beyond the search's tolerance
BEYOND_REACH = 0.05
NEIGHBOUR_SLOW = 10e6


def retuned(case, shift, note):
    """Copy of case with each band's frequencies moved by shift(band, frequency)."""
    record = case.to_json()
    record["tunings"] = [[vctrl, [shift(band, f) for f in freq]]
                         for band, (vctrl, freq) in enumerate(record["tunings"])]
    record["source"] = f"{case.source}, {note}"
    return type(case)(**record)


def cycles(seconds, case):
    return round(seconds * case.f_ref / 2)


def beyond_reach(case):
    """Copy of case whose search band is too fast to lock at any vctrl, and whose
    next slower band locks above vpark; returns the copy and that band.

    vpark moves to the window's centre, because near the top of the window the
    measured bands tune less than the search's tolerance."""
    record = case.to_json()
    record["vpark"] = sum(case.window) / 2
    centred = type(case)(**record)
    target = case.n_div * case.f_ref
    frequencies = band_frequencies(centred)
    best, _ = search_result(centred, frequencies)
    shift = target - NEIGHBOUR_SLOW - frequencies[best + 1]

    def move(band, f):
        return (f + shift) * (1 + BEYOND_REACH) if band == best else f + shift
    plant = retuned(centred, move, f"vpark {centred.vpark:.2f} V, every band moved by {shift / 1e6:+.1f} MHz "
                    f"and band {best} then raised by {BEYOND_REACH:.0%}")
    return plant, best


async def begin(dut, plant, record, ref_phase=0.0):
    harness = Harness(dut, plant, record, ref_phase)
    harness.start()
    await harness.reset()
    return harness


async def close_in(harness, record, bands, label):
    """Run until the loop closes, and check that the search closed it in one of bands."""
    closed = await harness.run_until(lambda s: not s.cal, SEARCH_CYCLES + SLACK_CYCLES)
    band = closed.band if closed is not None else None
    record.check(band in bands, f"{label}: the search closed the loop in band {band}, "
                 f"not {' or '.join(str(b) for b in sorted(bands))}")


async def calibrate(harness, record, bands, label):
    """Calibrate, stopping at the loop's close unless the search closed it in one of bands.

    Out of lock the plant runs about ten times slower, so a wrong band is
    caught before its lock waits."""
    await close_in(harness, record, bands, label)
    return await harness.calibrate()


def check_lock(harness, record, allowed, label):
    """Lock came, in an allowed band, with vctrl inside the window."""
    sample = harness.first(lambda s: s.lock, after=harness.release)
    if not record.check(sample is not None, f"{label}: no lock"):
        return None
    record.check(sample.band in allowed,
                 f"{label}: locked in band {sample.band}, search should give {sorted(allowed)}")
    record.check(harness.low <= sample.vctrl <= harness.high,
                 f"{label}: vctrl {sample.vctrl:.3f} V at lock lies outside the window")
    return sample


def check_search(harness, record, frequencies, after, label):
    """Three trials, highest bit first, each 225 cycles, each decided by the flag counts
    after its wait and by the band's frequency at vpark."""
    case = harness.case
    target = case.n_div * case.f_ref
    trials = harness.trials(after)
    if not record.check(len(trials) == 3, f"{label}: {len(trials)} search trials, not 3"):
        return
    code = 0
    for index, (time, band) in enumerate(trials):
        bit = 1 << (2 - index)
        record.check(band == code | bit, f"{label}: trial {index} tried band {band}, not {code | bit}")
        if index:
            spacing = cycles(time - trials[index - 1][0], case)
            record.check(spacing == TRIAL_CYCLES, f"{label}: trial {index} began {spacing} cycles "
                         f"after the last, not {TRIAL_CYCLES}")

        # The next trial or the closed loop shows the decision
        if index + 1 < len(trials):
            following = trials[index + 1][1]
        else:
            following = harness.first(lambda s: not s.cal, after=time).band
        kept = bool(following & bit)
        window = harness.index(time) + 2 * (WAIT_CYCLES - 1)
        if record.check(window + 2 * COUNT_CYCLES <= len(harness.trace),
                        f"{label}: the trace ends before trial {index} has counted"):
            counted = harness.acted_on(window, COUNT_CYCLES)
            up = sum(sample.up_late for sample in counted)
            dn = sum(sample.dn_late for sample in counted)
            record.check(kept == (up <= dn), f"{label}: band {band} counted {up} up and {dn} dn samples "
                         f"but the search {'kept' if kept else 'cleared'} its bit")
        fast = frequencies[band] >= target
        near = abs(frequencies[band] / target - 1) < SEARCH_TOLERANCE
        record.check(near or kept == fast,
                     f"{label}: band {band} is {'fast' if fast else 'slow'} at vpark "
                     f"but the search {'kept' if kept else 'cleared'} its bit")
        code = band if kept else band & ~bit


@bench_case
async def cold_start(dut, record):
    case = load_case()
    frequencies = band_frequencies(case)
    _, allowed = search_result(case, frequencies)
    harness = await begin(dut, case, record)
    record.note("band_mhz", [round(f / 1e6, 1) for f in frequencies])

    status = await calibrate(harness, record, allowed, "cold start")
    sample = check_lock(harness, record, allowed, "cold start")
    record.check(status & CAL_DONE and not status & CAL_FAIL, f"STATUS {status:#04x} after lock")
    if sample is not None:
        record.note("lock_us", round((sample.time - harness.release) * 1e6, 3))
        record.note("lock_band", sample.band)
        record.note("lock_vctrl", round(sample.vctrl, 4))

    # Start-up with cal high
    en = harness.first(lambda s: s.en, after=harness.release)
    record.check(en is not None and en.time - harness.release < 4 * harness.cycle,
                 "en did not rise within four cycles of reset release")
    trials = harness.trials(harness.release)
    if en is not None and trials:
        wait = cycles(trials[0][0] - en.time, case)
        record.check(START_CYCLES <= wait <= START_CYCLES + 4,
                     f"first trial {wait} cycles after en, not {START_CYCLES}")
        before = harness.samples(harness.release, trials[0][0])
        record.check(all(s.cal and s.pfd_clear for s in before), "cal or pfd_clear dropped during start-up")
    check_search(harness, record, frequencies, harness.release, "cold start")

    # Hold lock
    await harness.run(5e-6)
    status = await harness.read(STATUS)
    record.check(status & LOCK and not status & LOL, f"STATUS {status:#04x} after 5 us in lock")
    record.check((status >> 4) & 7 == harness.last.band, f"STATUS band {(status >> 4) & 7} is not the band in use")
    record.check(abs(harness.plant.phase_error) < 1e-9,
                 f"phase error {harness.plant.phase_error * 1e12:.0f} ps after 5 us in lock")


@bench_case
async def phase_sweep(dut, record):
    case = load_case()
    target = case.n_div * case.f_ref
    frequencies = band_frequencies(case)
    best, _ = search_result(case, frequencies)

    # The case as it is, then every band moved so the target lies 1 MHz either side of a band edge
    plants = [("as measured", case)]
    for offset in (1e6, -1e6):
        shift = target + offset - frequencies[best]
        plants.append((f"edge {offset / 1e6:+.0f} MHz",
                       retuned(case, lambda band, f: f + shift, f"every band moved by {shift / 1e6:+.1f} MHz")))

    for label, plant in plants:
        frequencies = band_frequencies(plant)
        _, allowed = search_result(plant, frequencies)
        # clk_cfg and en follow the reference, so only the oscillator's own start moves the phase
        for phase in PHASES:
            name = f"{label}, phase {phase}"
            harness = Harness(dut, delayed(plant, phase), record, ref_phase=phase)
            harness.start()
            await harness.reset()
            await calibrate(harness, record, allowed, name)
            sample = check_lock(harness, record, allowed, name)
            check_search(harness, record, frequencies, harness.release, name)
            if sample is not None:
                waits = [wait for wait in harness.lock_waits(harness.release) if wait[0] < sample.time]
                record.check(len(waits) == 1, f"{name}: {len(waits)} lock waits before lock, not 1")
                record.note(name, {"band": sample.band, "vctrl": round(sample.vctrl, 4),
                                   "lock_us": round((sample.time - harness.release) * 1e6, 3)})
                await harness.run(2e-6)
                record.check(harness.last.lock, f"{name}: lock lost within 2 us")
                record.check(harness.low <= harness.last.vctrl <= harness.high,
                             f"{name}: vctrl {harness.last.vctrl:.3f} V outside the window after 2 us")
            harness.stop()


@bench_case
async def no_band(dut, record):
    case = load_case()
    target = case.n_div * case.f_ref

    # Every band too slow, then every band too fast
    for label, scale, end_band in (("slow", 0.85, 0), ("fast", 1.15, 7)):
        plant = case.scaled(scale)
        harness = Harness(dut, plant, record)
        harness.start()
        await harness.reset()
        status = await calibrate(harness, record, {end_band}, label)
        record.check(status & CAL_FAIL and status & CAL_DONE, f"{label}: STATUS {status:#04x}, no cal_fail")
        record.check(harness.first(lambda s: s.lock, after=harness.release) is None, f"{label}: lock asserted")
        record.check(harness.last.band == end_band, f"{label}: ended in band {harness.last.band}, not {end_band}")
        record.check(harness.last.cal and harness.last.pfd_clear, f"{label}: cal and pfd_clear not high after cal_fail")

        # One lock wait only, since no neighbour exists
        opened = harness.rising("cal", harness.release)
        closed = [s for s in harness.samples(harness.release) if not s.cal]
        record.check(len(opened) == 1, f"{label}: {len(opened)} lock waits, not 1")
        wait = round(len(closed) / 2)
        record.check(wait == LOCK_WAIT + 64, f"{label}: lock wait of {wait} cycles, not {LOCK_WAIT + 64}")
        harness.stop()

    # A gap between two bands that holds the target, so the neighbour is tried too
    frequencies = band_frequencies(case)
    best, _ = search_result(case, frequencies)
    gap = 0.06 * target

    def split(band, f):
        return f + gap - (frequencies[best] - target) if band <= best else f - gap
    plant = retuned(case, split, f"bands split {gap / 1e6:.0f} MHz either side of the target")
    harness = Harness(dut, plant, record)
    harness.start()
    await harness.reset()
    status = await calibrate(harness, record, {best}, "gap")
    record.check(status & CAL_FAIL, f"gap: STATUS {status:#04x}, no cal_fail")
    record.check(harness.first(lambda s: s.lock, after=harness.release) is None, "gap: lock asserted")
    waits = [s.band for s in harness.samples(harness.release) if not s.cal]
    bands = sorted(set(waits))
    record.check(bands == [best, best + 1], f"gap: lock waits in bands {bands}, not {[best, best + 1]}")


@bench_case
async def lock_count_255(dut, record):
    case = load_case()
    _, allowed = search_result(case, band_frequencies(case))
    harness = await begin(dut, case, record)
    await harness.write(LOCK_COUNT, 255)
    value = await harness.read(LOCK_COUNT)
    record.check(value == 255, f"LOCK_COUNT reads {value}")
    await calibrate(harness, record, allowed, "LOCK_COUNT 255")
    sample = check_lock(harness, record, allowed, "LOCK_COUNT 255")
    if sample is not None:
        closed = harness.first(lambda s: not s.cal, after=harness.release)
        took = cycles(sample.time - closed.time, case)
        record.note("cycles_to_lock", took)
        record.check(255 <= took <= LOCK_WAIT + 255 + 2, f"lock {took} cycles after cal fell")
        flagged = [s for s in harness.samples(closed.time, sample.time) if s.up_late or s.dn_late]
        if flagged:
            clean = cycles(sample.time - flagged[-1].time, case)
            record.check(clean >= 255, f"lock after {clean} clean cycles")


def check_retry(harness, record, best, first, second, label):
    """A whole lock wait in the search's band, then one in the next slower band that locks."""
    case = harness.case
    waits = harness.lock_waits(harness.release)
    if not record.check(len(waits) == 2, f"{label}: {len(waits)} lock waits, not 2"):
        return
    (_, length, band), (again, _, retry) = waits
    record.check(band == best, f"{label}: first lock wait in band {band}, not {best}")
    record.check(length == LOCK_WAIT + first,
                 f"{label}: first lock wait of {length:g} cycles, not {LOCK_WAIT + first}")
    record.check(retry == best + 1, f"{label}: retry in band {retry}, not {best + 1} where the PFD pushed")
    sample = check_lock(harness, record, {best + 1}, label)
    if sample is not None:
        took = cycles(sample.time - again, case)
        record.note("cycles_to_lock", took)
        record.check(SYNC_IDLE + max(second, FEWEST_CLEAN) <= took <= LOCK_WAIT + second,
                     f"{label}: lock {took} cycles after the retry closed the loop")


def check_plant_beyond_reach(record, plant, best):
    """The search ends in best, which cannot lock, and best + 1 locks inside the window."""
    target = plant.n_div * plant.f_ref
    frequencies = band_frequencies(plant)
    tunings = plant.build_tunings()
    record.check(search_result(plant, frequencies) == (best, {best}),
                 f"plant: the search gives {search_result(plant, frequencies)}, not band {best} alone")
    record.check(tunings[best].frequency(0.0) > target, f"plant: band {best} reaches the target above 0 V")
    record.check(tunings[best + 1].frequency(plant.window[1]) > target,
                 f"plant: band {best + 1} does not reach the target inside the window")
    record.note("band_mhz", [round(f / 1e6, 1) for f in frequencies])


@bench_case
async def lock_count_1(dut, record):
    case = load_case()
    _, allowed = search_result(case, band_frequencies(case))

    for phase in sorted(PHASES + (RINGING_PHASE,)):
        name = f"phase {phase}"
        harness = Harness(dut, delayed(case, phase), record, ref_phase=phase)
        harness.start()
        await harness.reset()
        await harness.write(LOCK_COUNT, 1)
        await calibrate(harness, record, allowed, name)
        sample = check_lock(harness, record, allowed, name)
        record.stop_if_failed()

        # Lock on four clean samples, each taken with the loop closed
        closed = harness.first(lambda s: not s.cal, after=harness.release)
        seen = harness.acted_on(harness.index(sample.time) - 2 * (FEWEST_CLEAN - 1), FEWEST_CLEAN)
        took = cycles(sample.time - closed.time, case)
        record.check(all(s.time > closed.time for s in seen),
                     f"{name}: lock {took} cycles after cal fell, on samples taken before")
        record.check(not any(s.up_late or s.dn_late for s in seen),
                     f"{name}: lock after fewer than {FEWEST_CLEAN} clean samples")
        record.note(name, {"cycles_to_lock": took, "vctrl": round(sample.vctrl, 4)})

        # Hold lock without a loss
        await harness.run(3e-6)
        record.check(all(s.lock for s in harness.samples(sample.time)), f"{name}: lock dropped")
        status = await harness.read(STATUS)
        record.check(status & LOCK and not status & LOL, f"{name}: STATUS {status:#04x} 3 us after lock")
        harness.stop()


@bench_case
async def lock_count_wait(dut, record):
    plant, best = beyond_reach(load_case())
    check_plant_beyond_reach(record, plant, best)

    harness = Harness(dut, plant, record)
    harness.start()
    await harness.reset()
    await harness.write(LOCK_COUNT, 255)
    await close_in(harness, record, {best}, "LOCK_COUNT 255")
    status = await harness.calibrate()
    record.check(status & LOCK and not status & CAL_FAIL, f"STATUS {status:#04x} after the retry")
    check_retry(harness, record, best, 255, 255, "LOCK_COUNT 255")


@bench_case
async def lock_count_lowered(dut, record):
    plant, best = beyond_reach(load_case())
    check_plant_beyond_reach(record, plant, best)

    # Lower LOCK_COUNT from 255 to 16 after 300 cycles of the first lock wait
    harness = Harness(dut, plant, record)
    harness.start()
    await harness.reset()
    await harness.write(LOCK_COUNT, 255)
    await close_in(harness, record, {best}, "LOCK_COUNT lowered")
    closed = harness.first(lambda s: not s.cal, after=harness.release)
    await harness.run(300 * harness.cycle)
    await harness.write(LOCK_COUNT, 16)
    written = cycles(harness.now - closed.time, plant)
    record.check(LOCK_WAIT + 16 < written < LOCK_WAIT + 255, f"LOCK_COUNT written {written} cycles into the wait")
    record.check(await harness.read(LOCK_COUNT) == 16, "LOCK_COUNT does not read 16")

    # The first wait keeps the count it closed with, the retry takes the new one
    status = await harness.calibrate()
    record.check(status & LOCK and not status & CAL_FAIL, f"STATUS {status:#04x} after the retry")
    check_retry(harness, record, best, 255, 16, "LOCK_COUNT lowered")


@bench_case
async def reference_lost(dut, record):
    case = load_case()
    _, allowed = search_result(case, band_frequencies(case))
    harness = await begin(dut, case, record)
    await harness.write(DCC, 0x5A)
    await harness.write(LOCK_COUNT, 72)
    await calibrate(harness, record, allowed, "before the loss")
    check_lock(harness, record, allowed, "before the loss")
    await harness.run(2e-6)
    status = await harness.read(STATUS)
    record.check(status & LOCK and not status & LOL, f"STATUS {status:#04x} before the loss")

    # Stop the reference and clk_cfg for 1 us, lol set while they are stopped
    lost = harness.now
    harness.reference = 0
    await harness.run(200e-9)
    record.check(harness.peek("lol"), "lol not set 200 ns after the reference stopped")
    await harness.run(800e-9)
    harness.reference = 1
    during = harness.samples(lost + 100e-9, harness.now)
    record.check(during and not any(s.lock for s in during), "lock held with the reference lost")
    record.check(during and not any(s.ref_ok for s in during), "ref_ok high with the reference lost")
    record.check(len({s.clock for s in during}) == 1, "clk_cfg ran with the reference lost")
    record.check(all(s.en for s in during), "en fell with the reference lost")

    # Back: lol set, settings kept, calibration again
    back = harness.now
    status = await harness.read(STATUS)
    record.check(status & LOL, f"STATUS {status:#04x}, lol not set")
    for address, expected in ((CTRL, ENABLE), (DCC, 0x5A), (LOCK_COUNT, 72)):
        value = await harness.read(address)
        record.check(value == expected, f"register {address} reads {value:#04x} after the loss, not {expected:#04x}")
    restart = harness.first(lambda s: s.cal, after=back)
    record.check(restart is not None and restart.time - back < 6 * harness.cycle,
                 "cal did not rise within six cycles of the reference's return")
    early = harness.samples(back, back + 2e-6)
    record.check(not any(s.lock for s in early), "lock asserted right after the return")
    status = await calibrate(harness, record, allowed, "after the return")
    record.check(status & LOCK, f"STATUS {status:#04x}, no lock after the return")
    check_search(harness, record, band_frequencies(case), back, "after the return")

    # Write 1 to clear
    await harness.write(STATUS, ~LOL & 0xFF)
    status = await harness.read(STATUS)
    record.check(status & LOL, "lol cleared by a write of 0")
    await harness.write(STATUS, LOL)
    status = await harness.read(STATUS)
    record.check(not status & LOL, "lol not cleared by a write of 1")


@bench_case
async def enable_low_return(dut, record):
    case = load_case()
    _, allowed = search_result(case, band_frequencies(case))
    harness = await begin(dut, case, record)
    await calibrate(harness, record, allowed, "first")
    check_lock(harness, record, allowed, "first")
    band = harness.last.band

    # Disable, then lose the reference and get it back
    await harness.write(CTRL, 0)
    off = harness.now
    await harness.run(200e-9)
    record.check(not harness.last.en and harness.last.cal and not harness.last.lock,
                 "en, cal and lock did not follow enable low")
    await harness.lose_reference(1e-6)
    back = harness.now
    await harness.run(6e-6)
    after = harness.samples(back)
    record.check(not any(s.en for s in after), "en rose after the return with enable low")
    record.check(all(s.cal for s in after), "cal fell after the return with enable low")
    record.check(all(s.band == band for s in harness.samples(off)), "band moved with enable low")
    status = await harness.read(STATUS)
    record.check(not status & (LOL | LOCK), f"STATUS {status:#04x} with enable low")
    value = await harness.read(CTRL)
    record.check(value == 0, f"CTRL reads {value:#04x} after the return")

    # Enable again
    await harness.write(CTRL, ENABLE)
    again = harness.now
    status = await calibrate(harness, record, allowed, "after enable")
    record.check(status & LOCK, f"STATUS {status:#04x}, no lock after enable")
    record.check(len(harness.trials(again)) == 3, "no band search after enable")


@bench_case
async def manual_band(dut, record):
    case = load_case()
    frequencies = band_frequencies(case)
    best, allowed = search_result(case, frequencies)

    # The search's own band set by hand, then a band four or more codes away
    far = 7 if best < 4 else 0
    for label, code, locks in (("reachable", best, True), ("unreachable", far, False)):
        harness = Harness(dut, case, record)
        harness.start()
        await harness.reset()
        await harness.write(BAND, code)
        await harness.write(CTRL, ENABLE | MANUAL_BAND)
        status = await harness.calibrate()
        bands = {s.band for s in harness.samples(harness.release)}
        record.check(bands <= {0, code}, f"{label}: bands {sorted(bands)} used, not only {code}")
        record.check(not harness.trials(harness.release), f"{label}: a search ran in manual mode")
        if locks:
            check_lock(harness, record, {code}, label)
        else:
            record.check(status & CAL_FAIL, f"{label}: STATUS {status:#04x}, no cal_fail")
            record.check(harness.first(lambda s: s.lock, after=harness.release) is None, f"{label}: lock asserted")
            record.check(len(harness.rising("cal", harness.release)) == 1, f"{label}: more than one lock wait")
        harness.stop()


@bench_case
async def auto_recal(dut, record):
    case = load_case()
    _, allowed = search_result(case, band_frequencies(case))

    # The bench holds a flag high, as a disturbance would, for three cycles and then four
    for label, control, flag in (("auto_recal", ENABLE | AUTO_RECAL, "up_late"),
                                 ("no auto_recal", ENABLE, "dn_late")):
        harness = Harness(dut, case, record)
        harness.start()
        await harness.reset()
        await harness.write(CTRL, control)
        await calibrate(harness, record, allowed, label)
        check_lock(harness, record, allowed, label)
        await harness.run(1e-6)

        short = harness.now
        await harness.force(flag, 3)
        await harness.run(200e-9)
        record.check(all(s.lock for s in harness.samples(short)), f"{label}: lock dropped after three samples")
        status = await harness.read(STATUS)
        record.check(not status & LOL, f"{label}: STATUS {status:#04x}, lol set after three samples")

        hit = harness.now
        await harness.force(flag, 4)
        await harness.run(200e-9)
        unlocked = harness.first(lambda s: not s.lock, after=hit)
        record.check(unlocked is not None, f"{label}: lock held after four samples")
        status = await harness.read(STATUS)
        record.check(status & LOL, f"{label}: STATUS {status:#04x}, lol not set")

        recal = harness.first(lambda s: s.cal, after=hit)
        if control & AUTO_RECAL:
            record.check(recal is not None, f"{label}: no calibration after the loss")
            status = await calibrate(harness, record, allowed, f"{label}, recalibration")
            record.check(status & LOCK, f"{label}: STATUS {status:#04x}, no lock after recalibration")
            record.check(len(harness.trials(hit)) == 3, f"{label}: no band search after the loss")
        else:
            await harness.run(3e-6)
            record.check(harness.first(lambda s: s.cal, after=hit) is None, f"{label}: cal rose after the loss")
            relock = harness.first(lambda s: s.lock, after=unlocked.time if unlocked else hit)
            record.check(relock is not None, f"{label}: lock did not come back in the same band")
            if relock is not None and unlocked is not None:
                took = cycles(relock.time - unlocked.time, case)
                record.check(64 <= took <= 70, f"{label}: lock back {took} cycles after the loss")
        harness.stop()


@bench_case
async def registers(dut, record):
    case = load_case()
    harness = await begin(dut, case, record)

    # Reset values
    expected = {CTRL: ENABLE, BAND: 0, STATUS: 0, LOCK_COUNT: 64, DCC: 0}
    for address in range(16):
        value = await harness.read(address)
        record.check(value == expected.get(address, 0),
                     f"register {address:#x} reads {value:#04x} after reset, not {expected.get(address, 0):#04x}")

    # Read and write, reserved bits read 0
    for address, written, read in ((BAND, 0xFF, 0x07), (BAND, 0x02, 0x02), (LOCK_COUNT, 0xC3, 0xC3),
                                   (LOCK_COUNT, 0x3C, 0x3C), (DCC, 0xA5, 0xA5), (DCC, 0x5A, 0x5A),
                                   (CTRL, 0xF5, 0x05), (CTRL, ENABLE | MANUAL_BAND, 0x09),
                                   (CTRL, ENABLE, ENABLE)):
        await harness.write(address, written)
        value = await harness.read(address)
        record.check(value == read, f"register {address:#x} written {written:#04x} reads {value:#04x}, not {read:#04x}")

    # Unused addresses and read-only bits
    before = [await harness.read(address) for address in range(5)]
    for address in range(5, 16):
        await harness.write(address, 0xFF)
        value = await harness.read(address)
        record.check(value == 0, f"unused address {address:#x} reads {value:#04x}")
    after = [await harness.read(address) for address in range(5)]
    record.check(before[:2] + before[3:] == after[:2] + after[3:], "a write to an unused address moved a register")
    await harness.write(STATUS, 0xFF & ~LOL)
    status = await harness.read(STATUS)
    record.check(not status & (LOCK | CAL_DONE | CAL_FAIL), f"STATUS {status:#04x} after writing read-only bits")

    # DCC drives nothing
    await harness.write(CTRL, 0)
    await harness.run(200e-9)
    steady = harness.now
    await harness.write(DCC, 0xFF)
    await harness.write(DCC, 0x00)
    moved = {(s.en, s.cal, s.band, s.pfd_clear) for s in harness.samples(steady)}
    record.check(len(moved) == 1, "a DCC write moved an analog control")
    await harness.write(CTRL, ENABLE)

    # Restart clears itself and starts the sequence again
    began = await harness.run_until(lambda s: not s.pfd_clear, START_CYCLES + SLACK_CYCLES)
    record.check(began is not None, "no search trial began after enable")
    await harness.write(CTRL, ENABLE | RESTART)
    restarted = harness.now
    value = await harness.read(CTRL)
    record.check(value == ENABLE, f"CTRL reads {value:#04x} after restart")
    await harness.run(3e-6)
    trials = harness.trials(restarted)
    record.check(trials and trials[0][1] == 4, "no search from the top bit after restart")
    if trials:
        wait = cycles(trials[0][0] - restarted, case)
        record.check(START_CYCLES <= wait <= START_CYCLES + 6, f"search began {wait} cycles after restart")
