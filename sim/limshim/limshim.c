/*
 * limshim: a Newton-limiting shim around the kit's PSP103 OSDI model.
 *
 * A simulator aid, not part of the Luazero IP and never used by signoff.
 * The kit's psp103.osdi is compiled without $limit, so ngspice applies no
 * Newton limiting to it; a large Newton step makes the model return NaN and
 * the retries start again from that NaN iterate ("timestep too small").
 *
 * This library is an OSDI 0.4 object that ngspice loads in place of the
 * kit's psp103.osdi. It opens the kit's object (path in LIMSHIM_TARGET, or
 * $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi), copies its one
 * descriptor and replaces three entries:
 *
 *   eval               evaluates the model at node voltages clamped to
 *                      [LIMSHIM_VMIN, LIMSHIM_VMAX] (default -1.5 V to 2.7 V,
 *                      outside every legitimate level of a 1.2 V circuit) and
 *                      reports EVAL_RET_FLAG_LIM when it clamped, so ngspice
 *                      counts the iteration as not converged;
 *   load_spice_rhs_dc  and
 *   load_spice_rhs_tran build the Newton right-hand side from the same clamped
 *                      voltages, so the linearisation is taken at the clamped
 *                      point, as SPICE's own limiting does.
 *
 * It counts every clamped evaluation and every accepted time point whose last
 * evaluation pass was clamped, and writes both counts to LIMSHIM_REPORT (or
 * standard error) at exit. With LIMSHIM_PROGRESS set to a time in seconds it
 * prints the simulated time to standard error at that interval; with
 * LIMSHIM_TRACE set to N it prints the first N clamped node voltages with the
 * instance's name. A time point counts as accepted once a later pass
 * runs at a later time: ngspice only moves past an accepted point.
 */

#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#define ANALYSIS_TRAN 8192u
#define EVAL_RET_FLAG_LIM 1u

/* OSDI 0.4 simulation info, as ngspice passes it to eval. */
typedef struct SimParas {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} SimParas;

typedef struct SimInfo {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

/* The leading part of an OSDI 0.4 descriptor, up to the entries replaced. */
typedef struct DescriptorHead {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void (*setup_model)(void *handle, void *model, void *paras, void *res);
    void *setup_instance;
    uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
    void *load_noise;
    void *load_residual_resist;
    void *load_residual_react;
    void *load_limit_rhs_resist;
    void *load_limit_rhs_react;
    void (*load_spice_rhs_dc)(void *inst, void *model, double *dst, double *prev_solve);
    void (*load_spice_rhs_tran)(void *inst, void *model, double *dst, double *prev_solve,
                                double alpha);
} DescriptorHead;

/* What ngspice passes as the eval handle: the instance's name. */
typedef struct NgspiceHandle {
    uint32_t kind;
    const char *name;
} NgspiceHandle;

#define DESCRIPTOR_SIZE_MAX 512u

/* The symbols ngspice reads from an OSDI 0.4 object. */
const uint32_t OSDI_VERSION_MAJOR = 0;
const uint32_t OSDI_VERSION_MINOR = 4;
uint32_t OSDI_NUM_DESCRIPTORS = 0;
uint32_t OSDI_DESCRIPTOR_SIZE = 0;
_Alignas(16) unsigned char OSDI_DESCRIPTORS[DESCRIPTOR_SIZE_MAX];
void *osdi_log = NULL;

static DescriptorHead kit;          /* the kit's entries, called through */
static void **kit_log;              /* the kit's osdi_log slot */
static double vmin = -1.5, vmax = 2.7;
static double *shadow;              /* clamped copy of the solution vector */
static size_t shadow_len;

static unsigned long long n_eval, n_clamped_eval, n_accepted_clamped, n_nan_input;
static void *first_inst;            /* first instance of each evaluation pass */
static int pass_clamped, pass_tran;
static double pass_time;
static double worst_low = 0.0, worst_high = 0.0;
static double progress_step, next_progress;  /* LIMSHIM_PROGRESS, seconds */
static unsigned long long n_traced, trace_max; /* LIMSHIM_TRACE, events */

static void fail(const char *what)
{
    fprintf(stderr, "limshim: %s\n", what);
    exit(2);
}

static void grow_shadow(size_t need)
{
    if (need <= shadow_len)
        return;
    size_t len = shadow_len ? shadow_len : 1024;
    while (len < need)
        len *= 2;
    double *p = realloc(shadow, len * sizeof *p);
    if (!p)
        fail("out of memory");
    memset(p + shadow_len, 0, (len - shadow_len) * sizeof *p);
    shadow = p;
    shadow_len = len;
}

/* Copy this instance's node voltages into the shadow vector, clamped.
 * Returns 1 when any voltage was moved. */
static int clamp_nodes(void *inst, const double *solve, const void *handle)
{
    const uint32_t *map = (const uint32_t *)((char *)inst + kit.node_mapping_offset);
    int moved = 0;
    for (uint32_t i = 0; i < kit.num_nodes; i++) {
        uint32_t k = map[i];
        grow_shadow((size_t)k + 1);
        double v = solve[k];
        if (k == 0) {
            shadow[0] = 0.0;
            continue;
        }
        if (isnan(v)) {
            n_nan_input++;
            v = 0.0;
            moved = 1;
        } else if (v < vmin) {
            if (v < worst_low)
                worst_low = v;
            v = vmin;
            moved = 1;
        } else if (v > vmax) {
            if (v > worst_high)
                worst_high = v;
            v = vmax;
            moved = 1;
        }
        if (v != solve[k] && handle && n_traced < trace_max) {
            const NgspiceHandle *h = handle;
            n_traced++;
            fprintf(stderr, "limshim: clamp at %.9g s: %s node %u (solution index %u) %.4g V\n",
                    pass_time, h->name ? h->name : "?", i, k, solve[k]);
        }
        shadow[k] = v;
    }
    return moved;
}

static void sync_log(void)
{
    if (kit_log)
        *kit_log = osdi_log;
}

static void start_pass(const SimInfo *info)
{
    /* The pass before this one was the last at its time point; that point
     * was accepted when this pass runs at a later time. */
    int tran = (info->flags & ANALYSIS_TRAN) != 0;
    if (pass_tran && tran && info->abstime > pass_time && pass_clamped)
        n_accepted_clamped++;
    pass_clamped = 0;
    pass_tran = tran;
    pass_time = info->abstime;
    if (progress_step > 0.0 && tran && info->abstime >= next_progress) {
        fprintf(stderr, "limshim: time %.6g s, %llu clamped evaluations, %llu accepted clamped\n",
                info->abstime, n_clamped_eval, n_accepted_clamped);
        while (next_progress <= info->abstime)
            next_progress += progress_step;
    }
}

static uint32_t shim_eval(void *handle, void *inst, void *model, SimInfo *info)
{
    sync_log();
    if (!first_inst)
        first_inst = inst;
    if (inst == first_inst)
        start_pass(info);
    n_eval++;
    int moved = clamp_nodes(inst, info->prev_solve, handle);
    SimInfo local = *info;
    local.prev_solve = shadow;
    uint32_t flags = kit.eval(handle, inst, model, &local);
    if (moved) {
        n_clamped_eval++;
        pass_clamped = 1;
        flags |= EVAL_RET_FLAG_LIM;
    }
    return flags;
}

static void shim_rhs_dc(void *inst, void *model, double *dst, double *prev_solve)
{
    clamp_nodes(inst, prev_solve, NULL);
    kit.load_spice_rhs_dc(inst, model, dst, shadow);
}

static void shim_rhs_tran(void *inst, void *model, double *dst, double *prev_solve,
                          double alpha)
{
    clamp_nodes(inst, prev_solve, NULL);
    kit.load_spice_rhs_tran(inst, model, dst, shadow, alpha);
}

static void shim_setup_model(void *handle, void *model, void *paras, void *res)
{
    sync_log();
    kit.setup_model(handle, model, paras, res);
}

static void report(void)
{
    const char *path = getenv("LIMSHIM_REPORT");
    FILE *f = path && *path ? fopen(path, "w") : stderr;
    if (!f)
        f = stderr;
    fprintf(f, "limshim_window_v = %g %g\n", vmin, vmax);
    fprintf(f, "limshim_evaluations = %llu\n", n_eval);
    fprintf(f, "limshim_clamped_evaluations = %llu\n", n_clamped_eval);
    fprintf(f, "limshim_nan_inputs = %llu\n", n_nan_input);
    fprintf(f, "limshim_accepted_clamped = %llu\n", n_accepted_clamped);
    fprintf(f, "limshim_lowest_iterate_v = %g\n", worst_low);
    fprintf(f, "limshim_highest_iterate_v = %g\n", worst_high);
    if (f != stderr)
        fclose(f);
}

static double env_double(const char *name, double dflt)
{
    const char *s = getenv(name);
    if (!s || !*s)
        return dflt;
    char *end;
    double v = strtod(s, &end);
    if (*end)
        fail("unreadable number in a LIMSHIM_ variable");
    return v;
}

__attribute__((constructor)) static void limshim_init(void)
{
    char path[4096];
    const char *target = getenv("LIMSHIM_TARGET");
    if (!target || !*target) {
        const char *root = getenv("PDK_ROOT");
        if (!root || !*root)
            fail("neither LIMSHIM_TARGET nor PDK_ROOT is set");
        snprintf(path, sizeof path, "%s/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", root);
        target = path;
    }
    vmin = env_double("LIMSHIM_VMIN", vmin);
    vmax = env_double("LIMSHIM_VMAX", vmax);
    progress_step = env_double("LIMSHIM_PROGRESS", 0.0);
    trace_max = (unsigned long long)env_double("LIMSHIM_TRACE", 0.0);
    if (!(vmin < 0.0 && vmax > 1.32))
        fail("the clamp window must hold 0 V to 1.32 V");

    void *lib = dlopen(target, RTLD_NOW | RTLD_LOCAL);
    if (!lib)
        fail(dlerror());
    const uint32_t *major = dlsym(lib, "OSDI_VERSION_MAJOR");
    const uint32_t *minor = dlsym(lib, "OSDI_VERSION_MINOR");
    const uint32_t *count = dlsym(lib, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *size = dlsym(lib, "OSDI_DESCRIPTOR_SIZE");
    const unsigned char *descr = dlsym(lib, "OSDI_DESCRIPTORS");
    if (!major || !minor || !count || !size || !descr)
        fail("the target is not an OSDI object");
    if (*major != 0 || *minor != 4)
        fail("the target is not OSDI 0.4");
    if (*count != 1)
        fail("the target must hold exactly one descriptor");
    if (*size < sizeof(DescriptorHead) || *size > DESCRIPTOR_SIZE_MAX)
        fail("unexpected descriptor size");
    kit_log = dlsym(lib, "osdi_log");

    memcpy(OSDI_DESCRIPTORS, descr, *size);
    memcpy(&kit, descr, sizeof kit);
    void *eval0 = dlsym(lib, "eval_0");
    if (eval0 && eval0 != (void *)kit.eval)
        fail("descriptor layout does not match: eval is not eval_0");
    if (!kit.eval || !kit.load_spice_rhs_dc || !kit.load_spice_rhs_tran || !kit.setup_model)
        fail("descriptor entry missing");

    DescriptorHead *mine = (DescriptorHead *)OSDI_DESCRIPTORS;
    mine->eval = shim_eval;
    mine->load_spice_rhs_dc = shim_rhs_dc;
    mine->load_spice_rhs_tran = shim_rhs_tran;
    mine->setup_model = shim_setup_model;
    OSDI_DESCRIPTOR_SIZE = *size;
    OSDI_NUM_DESCRIPTORS = 1;
    atexit(report);
}
