//! rotary: the command line of rotary-slice. `rotary <group> <command> [--options]`;
//! `rotary --help` lists the groups.
fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let cli = match rotary_slice::cli::parse(&args) {
        Ok(c) => c,
        Err(e) => {
            use clap::error::ErrorKind;
            // --help and --version print to stdout and exit 0; a usage error
            // (nothing has run) goes to stderr with the valid choices, exit 2.
            if matches!(e.kind(), ErrorKind::DisplayHelp | ErrorKind::DisplayVersion) {
                e.exit();
            }
            eprintln!("{}", rotary_slice::cli::explain(&e, &args));
            std::process::exit(2);
        }
    };
    if let Err(e) = rotary_slice::cli::run(cli) {
        eprintln!("error: {e:#}");
        std::process::exit(1);
    }
}
