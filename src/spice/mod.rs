use std::fs;
use std::io::ErrorKind;
use std::process::Command;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{anyhow, bail, Context, Result};
use indicatif::ProgressBar;

use crate::kit::{Kit, KIT_NAME};

/// What one ngspice run left behind: its log and the files it was asked for.
#[derive(Debug)]
pub struct Output {
    pub log: String,
    pub files: Vec<String>,
}

/// Runs one deck with `ngspice -b` in a folder of its own, beside a copy of the kit's .spiceinit.
/// The deck must set `num_threads=1` itself; a deck without it is refused, so that a pool of
/// runs never takes more cores than it has workers.
pub fn run(kit: &Kit, deck: &str, files: &[&str]) -> Result<Output> {
    if !deck.lines().any(|line| line.trim() == "set num_threads=1") {
        bail!("the deck does not set num_threads=1");
    }
    let dir = tempfile::Builder::new().prefix("powrix-spice-").tempdir()?;
    fs::copy(kit.spiceinit(), dir.path().join(".spiceinit"))
        .with_context(|| format!("copying {}", kit.spiceinit().display()))?;
    fs::write(dir.path().join("run.sp"), deck)?;

    // The kit's .spiceinit finds its OSDI models through $PDK_ROOT and $PDK
    let pdk_root = kit.root.parent().unwrap_or(&kit.root);
    let out = match Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(dir.path())
        .env("PDK_ROOT", pdk_root)
        .env("PDK", KIT_NAME)
        .output()
    {
        Ok(out) => out,
        Err(e) if e.kind() == ErrorKind::NotFound => bail!("ngspice is not on PATH"),
        Err(e) => bail!("cannot start ngspice: {e}"),
    };
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));

    check_log(&log)?;
    if !out.status.success() {
        bail!("ngspice ended with {}; its log ends with:\n{}", out.status, tail(&log, 8));
    }
    let files = files
        .iter()
        .map(|name| {
            fs::read_to_string(dir.path().join(name)).map_err(|e| anyhow!("ngspice did not write {name}: {e}"))
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(Output { log, files })
}

/// Fails on the first line of an ngspice log that reports an error.
pub fn check_log(log: &str) -> Result<()> {
    match log.lines().find(|line| line.to_ascii_lowercase().contains("error")) {
        Some(line) => bail!("ngspice printed '{}'", line.trim()),
        None => Ok(()),
    }
}

fn tail(log: &str, count: usize) -> String {
    let lines: Vec<&str> = log.lines().collect();
    lines[lines.len().saturating_sub(count)..].join("\n")
}

// WRDATA FILES

/// The columns of a file written by `wrdata` with `wr_singlescale` and `wr_vecnames` set: a header
/// of the scale and `names` in that order, then exactly `points` rows of finite numbers.
pub fn read_wrdata(text: &str, names: &[String], points: usize) -> Result<Vec<Vec<f64>>> {
    let mut lines = text.lines().enumerate();
    let (_, header) = lines.next().ok_or_else(|| anyhow!("the data file is empty"))?;
    let found: Vec<&str> = header.split_whitespace().collect();
    for name in names {
        if !found.contains(&name.as_str()) {
            bail!("the data file has no vector {name}");
        }
    }
    let expected: Vec<&str> = names.iter().map(String::as_str).collect();
    if found.len() != names.len() + 1 || found[1..] != expected[..] {
        bail!("line 1: the header '{}' does not read scale, {}", header.trim(), names.join(", "));
    }

    let mut columns = vec![Vec::with_capacity(points); names.len() + 1];
    for (index, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != columns.len() {
            bail!("line {}: {} fields, expected {}: '{}'", index + 1, fields.len(), columns.len(), line.trim());
        }
        for (column, field) in columns.iter_mut().zip(&fields) {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => column.push(value),
                _ => bail!("line {}: cannot read '{field}' as a number", index + 1),
            }
        }
    }
    let count = columns[0].len();
    if count != points {
        bail!("the data file holds {count} points, expected {points}");
    }
    Ok(columns)
}

// WORKER POOL

/// Applies `work` to every item on at most `jobs` threads and returns the results in the order of
/// the items. After the first failure no further item is started; the error of the earliest
/// failed item is returned.
pub fn pool<T, R, F>(jobs: usize, items: &[T], progress: &ProgressBar, work: F) -> Result<Vec<R>>
where
    T: Sync,
    R: Send,
    F: Fn(&T) -> Result<R> + Sync,
{
    if jobs == 0 {
        bail!("the number of jobs must be at least 1");
    }
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<R>>>> = Mutex::new((0..items.len()).map(|_| None).collect());

    std::thread::scope(|scope| {
        for _ in 0..jobs.min(items.len()) {
            scope.spawn(|| loop {
                if failed.load(Ordering::SeqCst) {
                    break;
                }
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else {
                    break;
                };
                let result = work(item);
                if result.is_err() {
                    failed.store(true, Ordering::SeqCst);
                }
                progress.inc(1);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });

    let mut done = Vec::with_capacity(items.len());
    for result in results.into_inner().unwrap() {
        match result {
            Some(Ok(value)) => done.push(value),
            Some(Err(e)) => return Err(e),
            None => {}
        }
    }
    if done.len() != items.len() {
        bail!("{} of {} jobs were not run", items.len() - done.len(), items.len());
    }
    Ok(done)
}
